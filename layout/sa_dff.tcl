# Sense-amplifier flip-flop

source layout/cell.tcl
source layout/draw.tcl

# Routing rules in um
set level_pitch 0.9
set column_width 0.28
set column_end 0.20
set lone_pad 0.50
set gate_pad 0.30

# Place one row with its middle strip, or its middle gate, at x
proc place_row {strips length x} {
    set layout [row_layout $strips [lrepeat [expr {[llength $strips] - 1}] $length]]
    set middle [expr {[llength $strips] / 2}]
    set centre [lindex $layout 0 $middle]
    if {[llength $strips] % 2 == 0} {
        lassign [lindex $layout 1 [expr {$middle - 1}]] gate_left gate_right
        set centre [expr {($gate_left + $gate_right) / 2.0}]
    }
    set left [expr {$x - $centre}]
    lassign [shift $layout $left] centres spans
    return [list $centres $spans $left [expr {$left + [lindex $layout 2]}]]
}

# Draw a placed row
proc draw_row {row diffusion contact_type bottom width} {
    lassign $row centres spans left right
    mos_row $diffusion $contact_type $left $right $bottom $width $centres $spans
}

# Take one gate to a contacted pad at height y
proc gate_pad {spans index edge y} {
    global gate_pad contact
    lassign [lindex $spans $index] left right
    set x [expr {($left + $right) / 2.0}]
    set half [expr {$gate_pad / 2.0}]
    set ends [lsort -real [list $edge $y]]
    rect poly $left [lindex $ends 0] $right [lindex $ends 1]
    rect poly [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    square pc $x $y $contact
    square metal1 $x $y $gate_pad
    return $x
}

# Join a group of gates with a bar contacted at each gate
proc contacted_bar {spans first last bottom} {
    global gate_pad bar_height contact
    set centres [gate_centres $spans $first $last]
    set left [expr {[lindex $centres 0] - $gate_pad / 2.0}]
    set right [expr {[lindex $centres end] + $gate_pad / 2.0}]
    set top [expr {$bottom + $bar_height}]
    rect poly $left $bottom $right $top
    rect metal1 $left $bottom $right $top
    foreach x $centres {
        square pc $x [expr {($bottom + $top) / 2.0}] $contact
    }
}

# Paint a pad that is taller than wide
proc tall_pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Drop from Metal1 to Metal2, with a taller pad where no wire meets it
proc via12 {x y {height 0}} {
    global via wire
    square via1 $x $y $via
    tall_pad metal2 $x $y $wire [expr {max($wire, $height)}]
}

# Drop from Metal2 to Metal3, the Metal3 pad long enough for its end rule
proc via23 {x y {height 0}} {
    global via wire column_width column_end
    square via2 $x $y $via
    tall_pad metal2 $x $y $wire [expr {max($wire, $height)}]
    tall_pad metal3 $x $y $column_width [expr {2 * $column_end}]
}

# Stack from Metal1 to Metal4, the lone Metal2 and Metal3 pads tall enough for their area rule
proc via14 {x y} {
    global via wire lone_pad
    square via1 $x $y $via
    tall_pad metal2 $x $y $wire $lone_pad
    square via2 $x $y $via
    tall_pad metal3 $x $y $wire $lone_pad
    square via3 $x $y $via
    square metal4 $x $y $wire
}

# Run a vertical wire between two points, its ends carried past them
proc vertical {layer x y1 y2 width end} {
    set half [expr {$width / 2.0}]
    set ends [lsort -real [list $y1 $y2]]
    rect $layer [expr {$x - $half}] [expr {[lindex $ends 0] - $end}] \
        [expr {$x + $half}] [expr {[lindex $ends 1] + $end}]
}

# Run a vertical Metal4 wire between two via centres
proc column4 {x y1 y2} {
    global wire
    vertical metal4 $x $y1 $y2 $wire [expr {$wire / 2.0}]
}

# Run a horizontal Metal2 wire between two via centres
proc wire2 {y x1 x2} {
    global wire
    set half [expr {$wire / 2.0}]
    set ends [lsort -real [list $x1 $x2]]
    rect metal2 [expr {[lindex $ends 0] - $half}] [expr {$y - $half}] \
        [expr {[lindex $ends 1] + $half}] [expr {$y + $half}]
}

# Run a vertical Metal3 column between two via centres
proc column {x y1 y2} {
    global column_width column_end
    vertical metal3 $x $y1 $y2 $column_width $column_end
}

# Run a vertical Metal1 strip extension
proc strip1 {x y1 y2} {
    global strip_metal
    vertical metal1 $x $y1 $y2 $strip_metal 0
}

# Join a strip to a column through a Metal2 wire at height y
proc strip_to_column {x y column_x} {
    via12 $x $y
    wire2 $y $x $column_x
    via23 $column_x $y
}

cell::generate sa_dff {
    # Read the finger widths of each row
    set width_tail [dict get [device tail sg13_lv_nmos] w]
    set width_bridge [dict get [device bridge sg13_lv_nmos] w]
    set width_pair [dict get [device input_d sg13_lv_nmos] w]
    set width_precharge [dict get [device precharge_d sg13_lv_pmos] w]
    set width_inverter_n [dict get [device inverter_d_n sg13_lv_nmos] w]
    set width_inverter_p [dict get [device inverter_d_p sg13_lv_pmos] w]
    set width_output_n [dict get [device pull_q sg13_lv_nmos] w]
    set width_keep_p [dict get [device keep_q_p sg13_lv_pmos] w]
    set width_push [dict get [device push_q sg13_lv_pmos] w]
    set length [dict get [device tail sg13_lv_nmos] l]

    # Check the finger plan
    foreach {name type width} {
        input_db sg13_lv_nmos pair cross_n_d sg13_lv_nmos pair cross_n_db sg13_lv_nmos pair
        cross_p_d sg13_lv_pmos precharge cross_p_db sg13_lv_pmos precharge
        precharge_db sg13_lv_pmos precharge precharge_side_d sg13_lv_pmos precharge
        precharge_side_db sg13_lv_pmos precharge bridge sg13_lv_nmos bridge
        inverter_db_n sg13_lv_nmos inverter_n inverter_db_p sg13_lv_pmos inverter_p
        keep_q_n sg13_lv_nmos output_n pull_qb sg13_lv_nmos output_n keep_qb_n sg13_lv_nmos output_n
        keep_qb_p sg13_lv_pmos keep_p push_qb sg13_lv_pmos push
    } {
        set device [device $name $type]
        if {[dict get $device w] != [set width_$width] || [dict get $device nf] != 1} {
            error "$name: each row shares one diffusion, so its devices need one finger of one width"
        }
        if {[dict get $device l] != $length} {
            error "$name: every gate of the cell is drawn at one length"
        }
    }
    if {[dict get [device tail sg13_lv_nmos] nf] != 2} {
        error "tail: the tail row holds two fingers"
    }
    if {$width_tail < 1.0 || $width_pair < 1.0 || $width_output_n < 1.2} {
        error "a row that carries two Metal2 tracks needs a wider finger"
    }
    if {$width_bridge > $width_tail - 1.0} {
        error "bridge: its strips must clear the vss track of the tail row"
    }

    # Place the columns, d side left and db side right
    set latch_d_x -1.7
    set side_d_x -3.0
    set clk_x -3.7
    set latch_db_x 1.7
    set side_db_x 3.0
    set d_end -4.2
    set db_end 3.5
    set bridge_x -1.6
    set inverter_x 4.9
    set output_x 7.3

    # Plan the rows
    set tail_row [place_row {vss tail vss} $length 0]
    set bridge_row [place_row {side_d side_db} $length $bridge_x]
    set pair_row [place_row {latch_d side_d tail side_db latch_db} $length 0]
    set inverter_n_row [place_row {set vss reset} $length $inverter_x]
    set output_n_row [place_row {vss q vss qb vss} $length $output_x]
    lassign [gate_centres [lindex $output_n_row 1] 0 3] qb_x reset_x set_x q_x
    set precharge_row [place_row {side_d vdd latch_d vdd latch_db vdd side_db} $length 0]
    set inverter_p_row [place_row {set vdd reset} $length $inverter_x]
    set push_row [place_row {q vdd qb} $length $inverter_x]
    set keep_q_row [place_row {q vdd} $length $qb_x]
    set keep_qb_row [place_row {vdd qb} $length $q_x]
    set left_edge [expr {$d_end - $wire}]
    set right_edge [expr {[lindex $output_n_row 3] + $strip_overhang}]

    # Stack the NMOS rows, the tail row at the bottom
    set bars [expr {$bar_gap + $bar_height}]
    set tail_bottom 0.0
    set tail_top [expr {$tail_bottom + $width_tail}]
    set pair_bottom [expr {$tail_top + 0.6}]
    set pair_top [expr {$pair_bottom + $width_pair}]
    set inverter_n_top [expr {$pair_bottom + $width_inverter_n}]
    set output_n_top [expr {$pair_bottom + $width_output_n}]
    set level_1 [expr {$pair_top + $bar_gap + $gate_pad / 2.0}]
    set level_2 [expr {$level_1 + $level_pitch}]
    set level_3 [expr {$level_2 + $level_pitch}]
    set inverter_n_pads [expr {$inverter_n_top + $bar_gap + $gate_pad / 2.0}]
    set output_n_pads [expr {$output_n_top + $bar_gap + $gate_pad / 2.0}]
    set box_n [list $left_edge [expr {$tail_bottom - $bars}] $right_edge [expr {$level_3 + $gate_pad / 2.0}]]

    # Stack the PMOS rows above the n-well edge, bottoms aligned
    set well_to_box [expr {$rings::spacing + $rings::width + $rings::well_overlap}]
    set box_p_bottom [expr {[lindex $box_n 3] + $well_gap + $well_to_box}]
    set level_c [expr {$box_p_bottom + $gate_pad / 2.0}]
    set level_b [expr {$level_c + $level_pitch}]
    set level_a [expr {$level_b + $level_pitch}]
    set p_bottom [expr {$level_a + $bar_height / 2.0 + $bar_gap}]
    set precharge_top [expr {$p_bottom + $width_precharge}]
    set inverter_p_top [expr {$p_bottom + $width_inverter_p}]
    set keep_top [expr {$p_bottom + $width_keep_p}]
    set p_top [expr {max($precharge_top, $inverter_p_top, $keep_top)}]
    set upper_1 [expr {$p_top + $bar_gap + $wire / 2.0}]
    set upper_2 [expr {$upper_1 + $level_pitch}]
    set upper_3 [expr {$upper_2 + $level_pitch}]
    set upper_4 [expr {$upper_3 + $level_pitch}]

    # Stack the push row above the upper tracks, its gates continuing the inverter gates
    set push_bottom [expr {$upper_4 + $wire / 2.0 + $bar_gap + $endcap}]
    set push_top [expr {$push_bottom + $width_push}]
    set upper_5 [expr {$push_top + $bar_gap + $wire / 2.0}]
    set upper_6 [expr {$upper_5 + $level_pitch}]
    set box_p [list $left_edge $box_p_bottom $right_edge [expr {$upper_6 + $wire / 2.0}]]

    # Draw the n-well ring and the PMOS rows
    set well [rings::nwell {*}$box_p vdd]
    draw_row $precharge_row pdiff pdc $p_bottom $width_precharge
    draw_row $inverter_p_row pdiff pdc $p_bottom $width_inverter_p
    draw_row $push_row pdiff pdc $push_bottom $width_push
    draw_row $keep_q_row pdiff pdc $p_bottom $width_keep_p
    draw_row $keep_qb_row pdiff pdc $p_bottom $width_keep_p

    # Draw the NMOS rows
    draw_row $tail_row ndiff ndc $tail_bottom $width_tail
    set bridge_bottom [expr {$tail_top - $width_bridge}]
    draw_row $bridge_row ndiff ndc $bridge_bottom $width_bridge
    draw_row $pair_row ndiff ndc $pair_bottom $width_pair
    draw_row $inverter_n_row ndiff ndc $pair_bottom $width_inverter_n
    draw_row $output_n_row ndiff ndc $pair_bottom $width_output_n

    # Draw the substrate ring around both
    lassign $well well_llx well_lly well_urx well_ury
    set outer [rings::psub $well_llx [lindex $box_n 1] $well_urx $well_ury vss]
    lassign $outer cell_llx cell_lly cell_urx cell_ury
    set substrate_ring_x [expr {$cell_urx - $rings::width / 2.0}]
    set substrate_left_x [expr {$cell_llx + $rings::width / 2.0}]
    set substrate_bottom_y [expr {$cell_lly + $rings::width / 2.0}]
    set well_top_ring_y [expr {$well_ury - $rings::well_overlap - $rings::width / 2.0}]
    puts "$cell: rows and rings drawn, outer ring [join $outer { }] um"

    # Join the tail gates below their row and run clk to its column
    lassign $tail_row tail_centres tail_spans
    set clk_y [expr {$tail_bottom - $bars + $bar_height / 2.0}]
    contacted_bar $tail_spans 0 1 [expr {$tail_bottom - $bars}]
    rect metal1 [expr {$clk_x - $wire / 2.0}] [expr {$tail_bottom - $bars}] \
        [lindex $tail_spans 0 0] [expr {$tail_bottom - $bar_gap}]
    via12 $clk_x $clk_y
    via23 $clk_x $clk_y
    tall_pad metal2 $clk_x $clk_y $lone_pad $wire

    # Run vss across the tail row to both sides of the substrate ring
    set tail_vss_y [expr {$tail_bottom + $track_inset}]
    track_net $tail_centres {vss tail vss} vss $tail_vss_y \
        [expr {$substrate_left_x - $wire / 2.0}] [expr {$substrate_ring_x + $wire / 2.0}]
    square via1 $substrate_left_x $tail_vss_y $via
    square via1 $substrate_ring_x $tail_vss_y $via

    # Take the bridge gate down to the clk bar and its strips to the side columns
    lassign $bridge_row bridge_centres bridge_spans
    gate_pad $bridge_spans 0 $bridge_bottom $clk_y
    set bridge_y [expr {$bridge_bottom + $width_bridge / 2.0}]
    strip_to_column [lindex $bridge_centres 0] $bridge_y $side_d_x
    strip_to_column [lindex $bridge_centres 1] $bridge_y $side_db_x

    # Join tail between the rows
    strip1 0 [expr {$tail_top - $strip_overhang}] [expr {$pair_bottom + $strip_overhang}]

    # Run the pair strips to their columns
    lassign $pair_row pair_centres pair_spans
    set pair_low [expr {$pair_bottom + $track_inset + 0.05}]
    set pair_high [expr {$pair_top - $track_inset - 0.05}]
    strip_to_column [lindex $pair_centres 0] $pair_low $latch_d_x
    strip_to_column [lindex $pair_centres 1] $pair_high $side_d_x
    strip_to_column [lindex $pair_centres 3] $pair_high $side_db_x
    strip_to_column [lindex $pair_centres 4] $pair_low $latch_db_x

    # Take the pair gates up, d and db nearest, cross gates above
    set d_x [gate_pad $pair_spans 1 $pair_top $level_1]
    set db_x [gate_pad $pair_spans 2 $pair_top $level_1]
    set cross_db_x [gate_pad $pair_spans 0 $pair_top $level_2]
    set cross_d_x [gate_pad $pair_spans 3 $pair_top $level_3]
    via12 $d_x $level_1
    wire2 $level_1 $d_x $d_end
    via12 $db_x $level_1
    wire2 $level_1 $db_x $db_end

    # Run the cross gates across to both latch columns and the inverter gates
    lassign $inverter_n_row inverter_n_centres inverter_n_spans
    lassign [gate_centres $inverter_n_spans 0 1] inverter_d_x inverter_db_x
    via12 $cross_db_x $level_2
    wire2 $level_2 $cross_db_x $inverter_db_x
    via23 $latch_db_x $level_2
    via23 $inverter_db_x $level_2
    via12 $cross_d_x $level_3
    wire2 $level_3 $latch_d_x $inverter_d_x
    via23 $latch_d_x $level_3
    via23 $inverter_d_x $level_3

    # Take the inverter and output NMOS gates up to their columns
    foreach index {0 1} {
        set x [gate_pad $inverter_n_spans $index $inverter_n_top $inverter_n_pads]
        via12 $x $inverter_n_pads $lone_pad
        via23 $x $inverter_n_pads $lone_pad
    }
    lassign $output_n_row output_n_centres output_n_spans
    foreach index {0 1 2 3} {
        set x [gate_pad $output_n_spans $index $output_n_top $output_n_pads]
        via12 $x $output_n_pads $lone_pad
        via23 $x $output_n_pads $lone_pad
    }

    # Run q and qb of the output NMOS row to their gate columns
    set output_low [expr {$pair_bottom + $track_inset}]
    set output_high [expr {$output_n_top - $track_inset}]
    strip_to_column [lindex $output_n_centres 1] $output_low $q_x
    strip_to_column [lindex $output_n_centres 3] $output_high $qb_x

    # Join vss of the output and inverter NMOS rows below them and take it to the substrate ring
    set vss_bar_top [expr {$pair_bottom - $bar_gap}]
    set vss_bar_bottom [expr {$vss_bar_top - $bar_height}]
    set vss_left [expr {[lindex $output_n_centres 0] - $strip_metal / 2.0}]
    set vss_right [expr {[lindex $output_n_centres 4] + $strip_metal / 2.0}]
    rect metal1 $vss_left $vss_bar_bottom $vss_right $vss_bar_top
    foreach index {0 2 4} {
        strip1 [lindex $output_n_centres $index] $vss_bar_bottom [expr {$pair_bottom + $strip_overhang}]
    }
    strip1 $output_x $substrate_bottom_y $vss_bar_bottom
    strip1 $inverter_x $substrate_bottom_y [expr {$pair_bottom + $strip_overhang}]

    # Lift the inverter outputs on Metal4 to their PMOS strips, from below the row
    set inverter_n_y [expr {$pair_bottom - $lone_pad}]
    foreach index {0 2} {
        set x [lindex $inverter_n_centres $index]
        strip1 $x [expr {$inverter_n_y - $wire / 2.0}] [expr {$pair_bottom + $strip_overhang}]
        via14 $x $inverter_n_y
        via14 $x $upper_1
        column4 $x $inverter_n_y $upper_1
    }

    # Join the precharge gates below their row and run clk to its column
    lassign $precharge_row p_centres p_spans
    set bar_bottom [expr {$level_a - $bar_height / 2.0}]
    gate_stubs $p_spans 0 1 [expr {$bar_bottom + $bar_height}] $p_bottom
    gate_stubs $p_spans 4 5 [expr {$bar_bottom + $bar_height}] $p_bottom
    contacted_bar $p_spans 0 1 $bar_bottom
    contacted_bar $p_spans 4 5 $bar_bottom
    set clk_left_x [lindex $p_centres 1]
    set clk_right_x [lindex $p_centres 5]
    via12 $clk_left_x $level_a
    via12 $clk_right_x $level_a
    wire2 $level_a $clk_right_x $clk_x
    via23 $clk_x $level_a

    # Take the PMOS cross gates down to the latch columns and on to the inverter gates
    set cross_p_d_x [gate_pad $p_spans 2 $p_bottom $level_b]
    set cross_p_db_x [gate_pad $p_spans 3 $p_bottom $level_c]
    via12 $cross_p_d_x $level_b
    wire2 $level_b $cross_p_d_x $inverter_db_x
    via23 $latch_db_x $level_b
    via12 $cross_p_db_x $level_c
    wire2 $level_c $latch_d_x $inverter_d_x
    via23 $latch_d_x $level_c

    # Run the precharge row strips up to their columns and vdd up to the ring
    foreach index {1 3 5} {
        strip1 [lindex $p_centres $index] [expr {$precharge_top - $strip_overhang}] $well_top_ring_y
    }
    foreach {index y column_x} [list 2 $upper_1 $latch_d_x 4 $upper_1 $latch_db_x \
            0 $upper_2 $side_d_x 6 $upper_2 $side_db_x] {
        set x [lindex $p_centres $index]
        strip1 $x [expr {$precharge_top - $strip_overhang}] [expr {$y + $wire / 2.0}]
        strip_to_column $x $y $column_x
    }

    # Take the inverter PMOS gates down to the latch wires, the keeper gates to their columns
    # Feeding these gates from the PMOS cross wires, not from Metal3 columns beside each other,
    # keeps latch_d and latch_db apart over the height of the cell.
    lassign $inverter_p_row inverter_p_centres inverter_p_spans
    foreach {index y} [list 0 $level_c 1 $level_b] {
        via12 [gate_pad $inverter_p_spans $index $p_bottom $y] $y
    }
    foreach row [list $keep_q_row $keep_qb_row] {
        set x [gate_pad [lindex $row 1] 0 $p_bottom $level_a]
        via12 $x $level_a $lone_pad
        via23 $x $level_a $lone_pad
    }

    # Carry the inverter gates up through the push row
    foreach span [lindex $inverter_p_row 1] {
        rect poly [lindex $span 0] $inverter_p_top [lindex $span 1] $push_bottom
    }

    # Run set and reset from the inverter PMOS row to the output gate columns, vdd to the ring
    strip1 $inverter_x [expr {$inverter_p_top - $strip_overhang}] $well_top_ring_y
    foreach {index y column_x} [list 0 $upper_3 $set_x 2 $upper_4 $reset_x] {
        set x [lindex $inverter_p_centres $index]
        strip1 $x [expr {$inverter_p_top - $strip_overhang}] [expr {$y + $wire / 2.0}]
        strip_to_column $x $y $column_x
    }

    # Run q and qb from the keeper rows to their gate columns, vdd to the ring
    lassign [lindex $keep_q_row 0] keep_q_x keep_vdd_left_x
    lassign [lindex $keep_qb_row 0] keep_vdd_right_x keep_qb_x
    foreach x [list $keep_vdd_left_x $keep_vdd_right_x] {
        strip1 $x [expr {$keep_top - $strip_overhang}] $well_top_ring_y
    }
    foreach {x y column_x} [list $keep_q_x $upper_1 $q_x $keep_qb_x $upper_2 $qb_x] {
        strip1 $x [expr {$keep_top - $strip_overhang}] [expr {$y + $wire / 2.0}]
        strip_to_column $x $y $column_x
    }

    # Run q and qb from the push row to their columns above it
    lassign [lindex $push_row 0] push_q_x push_vdd_x push_qb_x
    foreach {x y column_x} [list $push_q_x $upper_5 $q_x $push_qb_x $upper_6 $qb_x] {
        strip1 $x [expr {$push_top - $strip_overhang}] [expr {$y + $wire / 2.0}]
        strip_to_column $x $y $column_x
    }

    # Draw the columns
    column $clk_x $clk_y $level_a
    column $latch_d_x $pair_low $upper_1
    column $side_d_x $bridge_y $upper_2
    column $latch_db_x $pair_low $upper_1
    column $side_db_x $bridge_y $upper_2
    column $inverter_d_x $inverter_n_pads $level_3
    column $inverter_db_x $inverter_n_pads $level_2
    column $q_x $output_low $upper_5
    column $qb_x $output_high $upper_6
    column $set_x $output_n_pads $upper_3
    column $reset_x $output_n_pads $upper_4

    # Label the ports
    set middle_y [expr {($tail_top + $pair_bottom) / 2.0}]
    set half [expr {$wire / 2.0}]
    rings::port d metal2 [expr {$d_end - $half}] [expr {$level_1 - $half}] [expr {$d_end + $half}] [expr {$level_1 + $half}]
    rings::port db metal2 [expr {$db_end - $half}] [expr {$level_1 - $half}] [expr {$db_end + $half}] [expr {$level_1 + $half}]
    rings::port clk metal3 [expr {$clk_x - 0.1}] $middle_y [expr {$clk_x + 0.1}] [expr {$middle_y + 0.3}]
    set output_y [expr {($p_top + $upper_1) / 2.0}]
    rings::port q metal3 [expr {$q_x - 0.1}] [expr {$output_y - 0.1}] [expr {$q_x + 0.1}] [expr {$output_y + 0.1}]
    rings::port qb metal3 [expr {$qb_x - 0.1}] [expr {$output_y - 0.1}] [expr {$qb_x + 0.1}] [expr {$output_y + 0.1}]
    set well_ring_x [expr {$well_urx - $rings::well_overlap - $rings::width / 2.0}]
    rings::port vdd metal1 [expr {$well_ring_x - 0.2}] $p_bottom [expr {$well_ring_x + 0.2}] [expr {$p_bottom + 0.4}]
    rings::port vss metal1 [expr {$substrate_ring_x - 0.2}] $middle_y [expr {$substrate_ring_x + 0.2}] [expr {$middle_y + 0.4}]
}
