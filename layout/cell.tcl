# Generator frame

namespace eval cell {}

# Draw one cell from its spec dict and write build/mag and build/gds
# The body runs at global level with cell, spec and primitives set.
# Any error removes the GDS and makes Magic exit with status 1.
proc cell::generate {name body} {
    global cell spec primitives
    set cell $name
    set gds [file normalize build/gds/$name.gds]

    # Remove old outputs so a failed run leaves no GDS
    file delete -force build/mag/$name.mag $gds
    file mkdir build/mag build/gds

    if {[catch {
        uplevel #0 {
            source spec/primitives.tcl
            source layout/rings.tcl
        }

        # Take a block's dict where no primitive has the name
        if {[dict exists $primitives $name]} {
            set spec [dict get $primitives $name]
        } else {
            uplevel #0 {source spec/tester.tcl}
            set spec [dict get $::blocks $name]
        }

        # Work in the Magic folder, since a path given to save becomes the cell name
        cd build/mag

        # Open an empty cell
        drc off
        load $name -silent

        # Draw the cell
        uplevel #0 $body

        # Write the cell
        select top cell
        puts "$name: bounding box [box values]"
        save $name
        gds write $gds
    } message]} {
        puts stderr "$name: $message\n$::errorInfo"
        file delete -force $gds
        exit 1
    }
    quit -noprompt
}
