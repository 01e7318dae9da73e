# Delay cell

source layout/cell.tcl
source layout/draw.tcl

# Load rules in um
set top_via 0.62
set top_via_cut 0.42
set top_metal_width 1.64
set top_metal_enclosure 0.42
set plate_gap 0.35
set plate_margin 0.10
set plate_enclosure 0.60
set mim_inset 0.20

# Repeat a gate length
proc lengths {length count} {
    return [lrepeat $count $length]
}

# Strips and gate lengths of one row, starve fingers around the input fingers
proc row_plan {shared rail starve input length_starve length_input left} {
    set right [expr {$starve - $left}]
    set strips [concat [lreverse [half_strips $shared $rail $left]] $shared \
        [half_strips $shared out $input] [half_strips $shared $rail $right]]
    set lengths [concat [lengths $length_starve $left] [lengths $length_input $input] \
        [lengths $length_starve $right]]
    set last_input [expr {$left + $input - 1}]
    return [list $strips $lengths $left $last_input [expr {$starve + $input - 1}]]
}

# Join the starve gates on both sides of the input fingers with one bar
proc bias_gates {spans first_input last_input last stub_from stub_to bar_bottom bar_top} {
    foreach {first end} [list 0 [expr {$first_input - 1}] [expr {$last_input + 1}] $last] {
        gate_stubs $spans $first $end $stub_from $stub_to
        gate_bar $spans $first $end $bar_bottom [gate_centres $spans $first $end]
    }
    rect metal1 [lindex $spans 0 0] $bar_bottom [lindex $spans $last 1] $bar_top
}

cell::generate delay_cell {
    # Read the devices
    foreach {name type} {starve_p sg13_lv_pmos input_p sg13_lv_pmos input_n sg13_lv_nmos starve_n sg13_lv_nmos} {
        set device [device $name $type]
        set width_$name [dict get $device w]
        set length_$name [dict get $device l]
        set fingers_$name [dict get $device nf]
    }
    set load [dict get $spec load]
    if {[dict get $load type] ne "cap_cmim" || [dict get $load count] != 1} {
        error "load: expected one cap_cmim"
    }

    # Check the finger plan
    if {$width_starve_p != $width_input_p || $width_starve_n != $width_input_n} {
        error "each row shares one diffusion, so its devices need one finger width"
    }
    if {$fingers_input_p % 2 || $fingers_input_n % 2} {
        error "the input devices need an even finger count to end on their shared strips"
    }
    if {$width_input_p < 1.8 || $width_input_n < 1.8} {
        error "a finger under 1.8 um leaves no room for three Metal2 tracks"
    }
    if {$fingers_starve_p < 2 || $fingers_starve_n < 2} {
        error "each starve device needs a finger on both sides of the input fingers"
    }
    if {$length_starve_p < 0.30 || $length_starve_n < 0.30} {
        error "a starve gate under 0.30 um has no room for its own poly contact"
    }

    # Plan the PMOS row, starve fingers split evenly around the input fingers
    set left_p [expr {$fingers_starve_p / 2}]
    lassign [row_plan np vdd $fingers_starve_p $fingers_input_p $length_starve_p $length_input_p $left_p] \
        strips_p lengths_p first_input_p last_input_p last_p

    # Plan the NMOS row, an odd starve finger going left
    set left_n [expr {$fingers_starve_n - $fingers_starve_n / 2}]
    lassign [row_plan nn vss $fingers_starve_n $fingers_input_n $length_starve_n $length_input_n $left_n] \
        strips_n lengths_n first_input_n last_input_n last_n

    # Centre both rows on the middle strip of their input fingers
    set layout_p [row_layout $strips_p $lengths_p]
    set layout_n [row_layout $strips_n $lengths_n]
    set row_left_p [expr {-[lindex $layout_p 0 [expr {$first_input_p + $fingers_input_p / 2}]]}]
    set row_left_n [expr {-[lindex $layout_n 0 [expr {$first_input_n + $fingers_input_n / 2}]]}]
    set row_right_p [expr {$row_left_p + [lindex $layout_p 2]}]
    set row_right_n [expr {$row_left_n + [lindex $layout_n 2]}]
    lassign [shift $layout_p $row_left_p] centres_p spans_p
    lassign [shift $layout_n $row_left_n] centres_n spans_n

    # Stack the rows, NMOS below
    set bottom_n 0.0
    set top_n [expr {$bottom_n + $width_input_n}]
    set bars [expr {$bar_gap + $bar_height}]
    set box_n [list [expr {$row_left_n - $strip_overhang}] [expr {$bottom_n - $bars}] \
        [expr {$row_right_n + $strip_overhang}] [expr {$top_n + $bars}]]
    set well_to_box [expr {$rings::spacing + $rings::width + $rings::well_overlap}]
    set bottom_p [expr {[lindex $box_n 3] + $well_gap + $well_to_box + $bars}]
    set top_p [expr {$bottom_p + $width_input_p}]
    set box_p [list [expr {$row_left_p - $strip_overhang}] [expr {$bottom_p - $bars}] \
        [expr {$row_right_p + $strip_overhang}] [expr {$top_p + $bars}]]

    # Draw the n-well ring and the PMOS row inside it
    set well [rings::nwell {*}$box_p vdd]
    mos_row pdiff pdc $row_left_p $row_right_p $bottom_p $width_input_p $centres_p $spans_p

    # Draw the NMOS row
    mos_row ndiff ndc $row_left_n $row_right_n $bottom_n $width_input_n $centres_n $spans_n

    # Draw the substrate ring around both
    lassign $well well_llx well_lly well_urx well_ury
    set outer [rings::psub $well_llx [lindex $box_n 1] $well_urx $well_ury vss]
    lassign $outer cell_llx cell_lly cell_urx cell_ury
    puts "$cell: rows and rings drawn, outer ring [join $outer { }] um"

    # Join the PMOS bias gates above the row
    set vbp_bottom [expr {$top_p + $bar_gap}]
    set vbp_top [expr {$vbp_bottom + $bar_height}]
    bias_gates $spans_p $first_input_p $last_input_p $last_p $top_p $vbp_bottom $vbp_bottom $vbp_top

    # Join the PMOS input gates below the row, contacts between the gates
    set in_p_bottom [expr {$bottom_p - $bars}]
    set in_p_y [expr {$in_p_bottom + $bar_height / 2.0}]
    gate_stubs $spans_p $first_input_p $last_input_p [expr {$in_p_bottom + $bar_height}] $bottom_p
    set in_p_left [lindex [gate_bar $spans_p $first_input_p $last_input_p $in_p_bottom \
        [lrange $centres_p [expr {$first_input_p + 1}] $last_input_p]] 0]

    # Join the NMOS input gates above the row
    set in_n_bottom [expr {$top_n + $bar_gap}]
    set in_n_y [expr {$in_n_bottom + $bar_height / 2.0}]
    gate_stubs $spans_n $first_input_n $last_input_n $top_n $in_n_bottom
    set in_n_left [lindex [gate_bar $spans_n $first_input_n $last_input_n $in_n_bottom \
        [lrange $centres_n [expr {$first_input_n + 1}] $last_input_n]] 0]

    # Take in down left of out, clear of the poly contacts
    set in_x [expr {min($in_p_left, $in_n_left) - $diffusion_enclosure}]
    set in_left [expr {$in_x - $wire / 2.0}]
    if {$in_x + $wire > -$wire / 2.0 - 0.21} {
        error "in runs too close to out between the rows"
    }
    rect metal1 $in_left $in_p_bottom $in_p_left [expr {$in_p_bottom + $bar_height}]
    rect metal1 $in_left $in_n_bottom $in_n_left [expr {$in_n_bottom + $bar_height}]

    # Join the NMOS bias gates below the row
    set vbn_bottom [expr {$bottom_n - $bars}]
    set vbn_top [expr {$vbn_bottom + $bar_height}]
    bias_gates $spans_n $first_input_n $last_input_n $last_n $vbn_top $bottom_n $vbn_bottom $vbn_top

    # Run the PMOS tracks, out nearest the NMOS row and vdd out to the ring
    set well_ring_x [expr {$well_urx - $rings::well_overlap - $rings::width / 2.0}]
    set out_p_y [expr {$bottom_p + $track_inset}]
    set np_y [expr {$bottom_p + $width_input_p / 2.0}]
    set vdd_y [expr {$top_p - $track_inset}]
    track_net $centres_p $strips_p out $out_p_y {*}[net_span $centres_p $strips_p out]
    track_net $centres_p $strips_p np $np_y {*}[net_span $centres_p $strips_p np]
    track_net $centres_p $strips_p vdd $vdd_y [expr {-$well_ring_x - $wire / 2.0}] [expr {$well_ring_x + $wire / 2.0}]
    square via1 [expr {-$well_ring_x}] $vdd_y $via
    square via1 $well_ring_x $vdd_y $via

    # Run the NMOS tracks, out nearest the PMOS row and vss out to the ring
    set substrate_ring_x [expr {$cell_urx - $rings::width / 2.0}]
    set out_n_y [expr {$top_n - $track_inset}]
    set nn_y [expr {$bottom_n + $width_input_n / 2.0}]
    set vss_y [expr {$bottom_n + $track_inset}]
    track_net $centres_n $strips_n out $out_n_y {*}[net_span $centres_n $strips_n out]
    track_net $centres_n $strips_n nn $nn_y {*}[net_span $centres_n $strips_n nn]
    track_net $centres_n $strips_n vss $vss_y [expr {-$substrate_ring_x - $wire / 2.0}] [expr {$substrate_ring_x + $wire / 2.0}]
    square via1 [expr {-$substrate_ring_x}] $vss_y $via
    square via1 $substrate_ring_x $vss_y $via

    # Join out between the rows
    set out_bottom [expr {$out_n_y - $track / 2.0}]
    set out_top [expr {$out_p_y + $track / 2.0}]
    rect metal2 [expr {-$wire / 2.0}] $out_bottom [expr {$wire / 2.0}] $out_top

    # Join in between the rows
    square via1 $in_x $in_p_y $via
    square via1 $in_x $in_n_y $via
    rect metal2 $in_left [expr {$in_n_y - $wire / 2.0}] [expr {$in_x + $wire / 2.0}] [expr {$in_p_y + $wire / 2.0}]

    # Size the load plates from the top of the cell down
    set load_w [dict get $load w]
    set load_l [dict get $load l]
    set plate_top [expr {$cell_ury - $plate_margin}]
    set plate_half [expr {$load_w / 2.0 + $plate_enclosure}]
    set mim_top [expr {$plate_top - $plate_enclosure}]
    set mim_bottom [expr {$mim_top - $load_l}]
    set plate_bottom [expr {$mim_bottom - $plate_enclosure}]
    set mim_half [expr {$load_w / 2.0}]

    # Land out below the bottom plate
    set island_y [expr {$plate_bottom - $plate_gap - $top_via / 2.0}]
    if {$island_y - $pad / 2.0 < $out_bottom || $island_y + $pad / 2.0 > $out_top} {
        error "the load is too tall to land out on its Metal2 between the rows"
    }
    if {$plate_half + $pad > $substrate_ring_x - $pad / 2.0} {
        error "the load leaves no room for its bottom plate ties"
    }

    # Draw the load above the PMOS row
    rect metal5 [expr {-$plate_half}] $plate_bottom $plate_half $plate_top
    rect mimcap [expr {-$mim_half}] $mim_bottom $mim_half $mim_top
    set top_plate [list [expr {-$mim_half + $mim_inset}] [expr {$mim_bottom + $mim_inset}] \
        [expr {$mim_half - $mim_inset}] [expr {$mim_top - $mim_inset}]]
    rect mimcc {*}$top_plate
    rect metal6 {*}$top_plate

    # Lift out to the top plate through a TopMetal1 tab
    via_stack 0 $island_y 2 5
    square metal5 0 $island_y $top_via
    square via5 0 $island_y $top_via
    set tab_half [expr {$top_metal_width / 2.0}]
    rect metal6 [expr {-$tab_half}] [expr {$island_y - $top_via_cut / 2.0 - $top_metal_enclosure}] \
        $tab_half [lindex $top_plate 1]

    # Tie the bottom plate to the sides of the substrate ring, far from the MIM edge
    set mim_middle [expr {($mim_bottom + $mim_top) / 2.0}]
    foreach y [list [expr {$mim_middle - $load_l / 4.0}] [expr {$mim_middle + $load_l / 4.0}]] {
        foreach side {-1 1} {
            set x [expr {$side * $substrate_ring_x}]
            set ends [lsort -real [list [expr {$side * $plate_half}] [expr {$x + $side * $pad / 2.0}]]]
            rect metal5 [lindex $ends 0] [expr {$y - $pad / 2.0}] [lindex $ends 1] [expr {$y + $pad / 2.0}]
            via_stack $x $y 1 5
        }
    }

    # Label the ports
    set vbn_left [lindex $spans_n 0 0]
    rings::port vbp metal1 -0.5 $vbp_bottom 0.5 $vbp_top
    rings::port vbn metal1 $vbn_left $vbn_bottom [expr {$vbn_left + 0.5}] $vbn_top
    rings::port in metal2 $in_left [expr {$in_n_y + 0.3}] [expr {$in_x + $wire / 2.0}] [expr {$in_n_y + 0.6}]
    set out_label [expr {$island_y + $pad / 2.0 + 0.2}]
    rings::port out metal2 [expr {-$wire / 2.0}] $out_label [expr {$wire / 2.0}] [expr {$out_label + 0.3}]
    rings::port vdd metal1 [expr {$well_ring_x - 0.3}] $np_y [expr {$well_ring_x + 0.3}] [expr {$np_y + 0.4}]
    rings::port vss metal1 [expr {$substrate_ring_x - 0.3}] $nn_y [expr {$substrate_ring_x + 0.3}] [expr {$nn_y + 0.4}]
}
