# Guard ring cell

source layout/cell.tcl
source layout/draw.tcl

cell::generate guard_ring {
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
}
