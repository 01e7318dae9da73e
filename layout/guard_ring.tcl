# Guard ring cell

set cell guard_ring
set gds [file normalize build/gds/$cell.gds]

# Remove old outputs so a failed run leaves no GDS
file delete -force build/mag/$cell.mag $gds
file mkdir build/mag build/gds

if {[catch {
    source spec/primitives.tcl
    source layout/rings.tcl
    set spec [dict get $primitives $cell]

    # Work in the Magic folder, since a path given to save becomes the cell name
    cd build/mag

    # Open an empty cell
    drc off
    load $cell -silent

    # Draw the n-well ring around the inner box
    set well [rings::nwell 0 0 [dict get $spec inner w] [dict get $spec inner h] vdd]

    # Draw the substrate ring around the well
    set outer [rings::psub {*}$well vss]

    # Label the ports on the left side of each ring
    set width [dict get $spec ring_width]
    lassign $outer substrate_x bottom right top
    set middle [expr {($bottom + $top) / 2.0}]
    rings::port vss metal1 $substrate_x [expr {$middle - 0.2}] [expr {$substrate_x + $width}] [expr {$middle + 0.2}]
    set well_x [lindex [rings::grow $well -[dict get $spec well_overlap]] 0]
    rings::port vdd metal1 $well_x [expr {$middle - 0.2}] [expr {$well_x + $width}] [expr {$middle + 0.2}]

    # Write the cell
    select top cell
    puts "$cell: bounding box [box values] um"
    save $cell
    gds write $gds
} message]} {
    puts stderr "$cell: $message\n$::errorInfo"
    file delete -force $gds
    exit 1
}
quit -noprompt
