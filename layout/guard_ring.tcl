# Guard ring cell

source spec/primitives.tcl
source layout/rings.tcl

set cell guard_ring
set spec [dict get $primitives $cell]
set gds [file normalize build/gds/$cell.gds]

# Remove old outputs so a failed run leaves no GDS
file delete -force build/mag/$cell.mag $gds
file mkdir build/mag build/gds

# Work in the Magic folder, since a path given to save becomes the cell name
cd build/mag

if {[catch {
    drc off
    load $cell -silent
    set ring_width [dict get $spec ring_width]

    # Draw the n-well ring around the inner box
    set inner_w [dict get $spec inner w]
    set inner_h [dict get $spec inner h]
    set well [rings::nwell 0 0 $inner_w $inner_h vdd]

    # Draw the substrate ring around the well
    set outer [rings::psub {*}$well vss]

    # Label the ports on the left side of each ring
    lassign $outer x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2.0}]
    rings::port vss metal1 $x0 [expr {$middle - 0.2}] [expr {$x0 + $ring_width}] [expr {$middle + 0.2}]
    set n_ring [rings::grow $well -[dict get $spec well_overlap]]
    set x0 [lindex $n_ring 0]
    rings::port vdd metal1 $x0 [expr {$middle - 0.2}] [expr {$x0 + $ring_width}] [expr {$middle + 0.2}]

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
