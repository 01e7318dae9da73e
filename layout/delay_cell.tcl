# Delay cell

source layout/cell.tcl
source layout/draw.tcl

# Load rules in um
set top_via 0.62
set top_via_cut 0.42
set top_metal_width 1.64
set top_metal_enclosure 0.42
set plate_margin 0.10
set plate_enclosure 0.60
set metal5_wide_space 0.24

# Magic's spacings of a TopVia1 from the MIM contact and of a Via4 from the MIM
set contact_via_space 1.12
set via4_mim_space 0.81

# Gate head, a poly contact with poly and Metal1 around it, and its offset from the diffusion
set head 0.30
set head_offset 0.35

# Spacings between islands and between the in and out wires
set island_gap 0.60
set column_gap 0.25
set wire_gap 0.35

# Largest spacing of the bottom plate's ties
set tie_pitch 2.0

# Draw a contacted MOS column, its gates running across it
proc mos_column {diffusion contact_type left right bottom height centres spans} {
    global contact diffusion_enclosure strip_metal strip_overhang endcap
    rect $diffusion $left $bottom $right [expr {$bottom + $height}]
    foreach span $spans {
        rect poly [expr {$left - $endcap}] [lindex $span 0] [expr {$right + $endcap}] [lindex $span 1]
    }
    foreach centre $centres {
        rect $contact_type [expr {$left + $diffusion_enclosure}] [expr {$centre - $contact / 2.0}] \
            [expr {$right - $diffusion_enclosure}] [expr {$centre + $contact / 2.0}]
        rect metal1 [expr {$left + $strip_overhang}] [expr {$centre - $strip_metal / 2.0}] \
            [expr {$right - $strip_overhang}] [expr {$centre + $strip_metal / 2.0}]
    }
}

# Contact a gate end on a poly head under a Metal1 pad
proc gate_head {x y} {
    global head contact
    square poly $x $y $head
    square pc $x $y $contact
    square metal1 $x $y $head
}

# Alternate two nets over the strips of a row
proc alternate {outer inner fingers} {
    return [list $outer {*}[half_strips $outer $inner $fingers]]
}

# Run a ring's Metal1 sides out to the cell edges
proc widen_ring {outer half} {
    lassign $outer llx lly urx ury
    foreach {bottom top} [list $lly [expr {$lly + $rings::width}] [expr {$ury - $rings::width}] $ury] {
        rect metal1 [expr {-$half}] $bottom $llx $top
        rect metal1 $urx $bottom $half $top
    }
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
    set pitch [dict get $spec pitch]
    set half [expr {$pitch / 2.0}]

    # Check the finger plan
    if {$fingers_starve_p % 2 || $fingers_input_p % 2} {
        error "the PMOS devices need an even finger count to end on vdd and np strips"
    }
    if {$fingers_input_n != 1 || $fingers_starve_n != 1} {
        error "the NMOS devices are drawn as one finger each, across the cell"
    }
    if {$width_input_p > $width_starve_p} {
        error "the input PMOS fingers must be no taller than the starve PMOS fingers"
    }
    if {$length_starve_p < 0.30} {
        error "a starve gate under 0.30 um has no room for its own poly contact"
    }

    # Inset the rings from the cell edges
    set ring_to_box [expr {$rings::spacing + $rings::width}]
    set well_to_box [expr {$ring_to_box + $rings::well_overlap}]
    set box_half [expr {$half - $well_to_box}]

    # Set the heights of the PMOS islands, input beside starve with their tops aligned
    set layout_starve [row_layout [alternate vdd np $fingers_starve_p] [lrepeat $fingers_starve_p $length_starve_p]]
    set layout_input [row_layout [alternate np out $fingers_input_p] [lrepeat $fingers_input_p $length_input_p]]
    set box_p_bottom $well_to_box
    set bottom_starve [expr {$box_p_bottom + $endcap}]
    set top_p [expr {$bottom_starve + $width_starve_p}]
    set bottom_input [expr {$top_p - $width_input_p}]
    set bar_bottom [expr {$top_p + $bar_gap}]
    set bar_top [expr {$bar_bottom + $bar_height}]
    set bar_y [expr {($bar_bottom + $bar_top) / 2.0}]
    set well_top [expr {$bar_top + $well_to_box}]

    # Stack the NMOS columns, input below starve
    set layout_column_input [row_layout {out nn} [list $length_input_n]]
    set layout_column_starve [row_layout {nn vss} [list $length_starve_n]]
    set outer_n_bottom [expr {$well_top + $rings::spacing}]
    set bottom_n [expr {$outer_n_bottom + $ring_to_box}]
    set bottom_column_starve [expr {$bottom_n + [lindex $layout_column_input 2] + $column_gap}]
    set top_n [expr {$bottom_column_starve + [lindex $layout_column_starve 2]}]
    lassign [shift $layout_column_input $bottom_n] centres_column_input spans_column_input
    lassign [shift $layout_column_starve $bottom_column_starve] centres_column_starve spans_column_starve
    set in_y [expr {([lindex $spans_column_input 0 0] + [lindex $spans_column_input 0 1]) / 2.0}]
    set vbn_y [expr {([lindex $spans_column_starve 0 0] + [lindex $spans_column_starve 0 1]) / 2.0}]
    set out_n_y [lindex $centres_column_input 0]

    # Size the load from the top of the cell down, clear of the plate ties on the ring
    set load_w [dict get $load w]
    set load_l [dict get $load l]
    set cell_top [expr {$top_n + $ring_to_box}]
    set tie_y [expr {$cell_top - $rings::width / 2.0}]
    set mim_top [expr {floor(($tie_y - $via / 2.0 - $via4_mim_space) * 20.0) / 20.0}]
    set mim_bottom [expr {$mim_top - $load_l}]
    set mim_half [expr {$load_w / 2.0}]
    set plate_half [expr {$mim_half + $plate_enclosure}]
    set plate_bottom [expr {$mim_bottom - $plate_enclosure}]
    set plate_top [expr {$cell_top - $plate_margin}]

    # Place the out island right of the plate, then the NMOS input column over it
    set island_x [expr {max($mim_half + $contact_via_space, $plate_half + $metal5_wide_space) + $top_via / 2.0}]
    set island_x [expr {ceil($island_x * 20.0) / 20.0}]
    set right_column_input [expr {$island_x + $pad / 2.0}]
    set left_column_input [expr {$right_column_input - $width_input_n}]
    set left_column_starve [expr {-$width_starve_n / 2.0}]
    set right_column_starve [expr {$width_starve_n / 2.0}]
    set in_x [expr {$left_column_input - $head_offset}]
    set vbn_x [expr {$right_column_starve + $head_offset}]
    if {$in_x - $head / 2.0 < -$box_half || $vbn_x + $pad / 2.0 > $box_half
            || $left_column_starve - $endcap < -$box_half} {
        error "the NMOS columns do not fit inside the substrate ring"
    }

    # Place the PMOS islands, the input island's first out strip right of the in riser
    set out_x [expr {$in_x + $wire + $wire_gap}]
    set left_input [expr {$out_x - [lindex $layout_input 0 1]}]
    set right_input [expr {$left_input + [lindex $layout_input 2]}]
    set left_starve [expr {$right_input + $island_gap}]
    set right_starve [expr {$left_starve + [lindex $layout_starve 2]}]
    if {$right_starve + $strip_overhang > $box_half} {
        error "the PMOS islands do not fit inside the n-well ring"
    }
    lassign [shift $layout_starve $left_starve] centres_starve spans_starve
    lassign [shift $layout_input $left_input] centres_input spans_input
    set strips_starve [alternate vdd np $fingers_starve_p]
    set strips_input [alternate np out $fingers_input_p]

    # Draw the n-well ring and the PMOS islands inside it
    set box_p [list [expr {-$box_half}] $box_p_bottom $box_half $bar_top]
    set well [rings::nwell {*}$box_p vdd]
    set outer_p [rings::grow $box_p $ring_to_box]
    widen_ring $outer_p $half
    mos_row pdiff pdc $left_starve $right_starve $bottom_starve $width_starve_p $centres_starve $spans_starve
    mos_row pdiff pdc $left_input $right_input $bottom_input $width_input_p $centres_input $spans_input

    # Draw the NMOS columns
    mos_column ndiff ndc $left_column_input $right_column_input $bottom_n [lindex $layout_column_input 2] \
        $centres_column_input $spans_column_input
    mos_column ndiff ndc $left_column_starve $right_column_starve $bottom_column_starve \
        [lindex $layout_column_starve 2] $centres_column_starve $spans_column_starve

    # Draw the substrate ring around the NMOS columns
    set box_n [list [expr {-$box_half}] $bottom_n $box_half $top_n]
    set outer [rings::psub {*}$box_n vss]
    widen_ring $outer $half
    puts "$cell: rows and rings drawn, n-well [join $well { }] um, substrate ring [join $outer { }] um"

    # Join the starve gates above their island for vbp
    set starve_gates [gate_centres $spans_starve 0 [expr {$fingers_starve_p - 1}]]
    gate_bar $spans_starve 0 [expr {$fingers_starve_p - 1}] $bar_bottom $starve_gates
    set vbp_x [lindex $centres_starve [expr {$fingers_starve_p / 2}]]
    via_stack $vbp_x $bar_y 1 3

    # Join the input gates above their island, the bar running left to the in riser
    set input_contacts [lrange $centres_input 1 end-1]
    gate_bar $spans_input 0 [expr {$fingers_input_p - 1}] $bar_bottom $input_contacts
    rect metal1 [expr {$in_x - $wire / 2.0}] $bar_bottom [lindex $spans_input 0 0] $bar_top
    square via1 $in_x $bar_y $via

    # Drop vdd from the starve island's outer strips to the ring
    set ring_middle [expr {[lindex $outer_p 1] + $rings::width / 2.0}]
    foreach centre $centres_starve strip $strips_starve {
        if {$strip eq "vdd"} {
            rect metal1 [expr {$centre - $strip_metal / 2.0}] $ring_middle \
                [expr {$centre + $strip_metal / 2.0}] [expr {$bottom_starve + $strip_overhang}]
        }
    }

    # Join np across the islands
    set np_y [expr {($bottom_input + $top_p) / 2.0}]
    set centres_p [concat $centres_input $centres_starve]
    set strips_p [concat $strips_input $strips_starve]
    track_net $centres_p $strips_p np $np_y {*}[net_span $centres_p $strips_p np]

    # Take out up from the input island's out strips
    set out_p_y [expr {$top_p - $track_inset}]
    set io_y [expr {($well_top + $outer_n_bottom) / 2.0}]
    foreach centre $centres_input strip $strips_input {
        if {$strip eq "out"} {
            square via1 $centre $out_p_y $via
        }
    }
    lassign [net_span $centres_input $strips_input out] out_left out_right
    rect metal2 $out_left [expr {$out_p_y - $wire / 2.0}] $out_right [expr {$out_p_y + $wire / 2.0}]
    rect metal2 [expr {$out_x - $wire / 2.0}] [expr {$out_p_y - $wire / 2.0}] \
        [expr {$out_x + $wire / 2.0}] [expr {$io_y + $wire / 2.0}]

    # Run in and out across the cell at one height
    rect metal2 [expr {-$half}] [expr {$io_y - $wire / 2.0}] [expr {$in_x + $wire / 2.0}] [expr {$io_y + $wire / 2.0}]
    rect metal2 [expr {$out_x - $wire / 2.0}] [expr {$io_y - $wire / 2.0}] $half [expr {$io_y + $wire / 2.0}]

    # Contact the NMOS gates at their ends, in on the left and vbn on the right
    rect poly $in_x [lindex $spans_column_input 0 0] $left_column_input [lindex $spans_column_input 0 1]
    gate_head $in_x $in_y
    square via1 $in_x $in_y $via
    rect metal2 [expr {$in_x - $wire / 2.0}] $bar_bottom [expr {$in_x + $wire / 2.0}] [expr {$in_y + $wire / 2.0}]
    rect poly $right_column_starve [lindex $spans_column_starve 0 0] $vbn_x [lindex $spans_column_starve 0 1]
    gate_head $vbn_x $vbn_y
    via_stack $vbn_x $vbn_y 1 3

    # Join the nn strips of both columns
    set nn_left [expr {max($left_column_input, $left_column_starve) + $strip_overhang}]
    set nn_right [expr {min($right_column_input, $right_column_starve) - $strip_overhang}]
    rect metal1 $nn_left [expr {[lindex $centres_column_input 1] - $strip_metal / 2.0}] \
        $nn_right [expr {[lindex $centres_column_starve 0] + $strip_metal / 2.0}]

    # Tie the vss strip to the top of the ring
    set vss_bottom [expr {[lindex $centres_column_starve 1] - $strip_metal / 2.0}]
    set ring_inner_top [expr {$cell_top - $rings::width}]
    rect metal1 [expr {$left_column_starve + $strip_overhang}] $vss_bottom \
        [expr {$right_column_starve - $strip_overhang}] [expr {$ring_inner_top + $strip_overhang}]

    # Run the bias rails across the cell on Metal3
    rect metal3 [expr {-$half}] [expr {$bar_y - $wire / 2.0}] $half [expr {$bar_y + $wire / 2.0}]
    rect metal3 [expr {-$half}] [expr {$vbn_y - $wire / 2.0}] $half [expr {$vbn_y + $wire / 2.0}]

    # Draw the load at the top of the cell
    rect metal5 [expr {-$plate_half}] $plate_bottom $plate_half $plate_top
    rect mimcap [expr {-$mim_half}] $mim_bottom $mim_half $mim_top
    set top_plate [list [expr {-$mim_half}] $mim_bottom $mim_half $mim_top]
    rect mimcc {*}$top_plate
    rect metal6 {*}$top_plate

    # Lift out from the NMOS input column to the top plate through a TopMetal1 tab
    set tab_half [expr {$top_metal_width / 2.0}]
    if {$out_n_y - $tab_half < [lindex $top_plate 1] || $out_n_y + $tab_half > [lindex $top_plate 3]} {
        error "the out tab leaves the top plate's height"
    }
    rect metal2 [expr {$island_x - $wire / 2.0}] [expr {$io_y - $wire / 2.0}] \
        [expr {$island_x + $wire / 2.0}] $out_n_y
    via_stack $island_x $out_n_y 1 5
    square metal5 $island_x $out_n_y $top_via
    square via5 $island_x $out_n_y $top_via
    rect metal6 $mim_half [expr {$out_n_y - $tab_half}] \
        [expr {$island_x + $top_via_cut / 2.0 + $top_metal_enclosure}] [expr {$out_n_y + $tab_half}]

    # Tie the bottom plate to the top of the substrate ring
    set tie_count [expr {int(ceil(2.0 * ($plate_half - $pad) / $tie_pitch)) + 1}]
    set tie_step [expr {2.0 * ($plate_half - $pad) / ($tie_count - 1)}]
    for {set i 0} {$i < $tie_count} {incr i} {
        via_stack [expr {-$plate_half + $pad + $i * $tie_step}] $tie_y 1 5
    }

    # Label the ports
    rings::port in metal2 [expr {-$half}] [expr {$io_y - $wire / 2.0}] [expr {-$half + $wire}] [expr {$io_y + $wire / 2.0}]
    rings::port out metal2 [expr {$half - $wire}] [expr {$io_y - $wire / 2.0}] $half [expr {$io_y + $wire / 2.0}]
    rings::port vbp metal3 [expr {-$half}] [expr {$bar_y - $wire / 2.0}] [expr {-$half + $wire}] [expr {$bar_y + $wire / 2.0}]
    rings::port vbn metal3 [expr {-$half}] [expr {$vbn_y - $wire / 2.0}] [expr {-$half + $wire}] [expr {$vbn_y + $wire / 2.0}]
    rings::port vdd metal1 -0.3 [expr {$ring_middle - 0.2}] 0.3 [expr {$ring_middle + 0.2}]
    rings::port vss metal1 -0.3 [expr {$vss_bottom + 0.1}] 0.3 [expr {$vss_bottom + 0.4}]

    # Refuse a cell that would not abut at the pitch
    select top cell
    lassign [box values] llx lly urx ury
    select clear
    if {abs(($urx - $llx) - $pitch) > 1e-6 || abs($llx + $urx) > 1e-6} {
        error "the cell spans $llx to $urx um, not $pitch um about x = 0"
    }
    puts "$cell: in and out at y = [rings::snap $io_y], vbp at y = [rings::snap $bar_y], vbn at y = [rings::snap $vbn_y] um"
    puts "$cell: top plate [join [lmap value $top_plate {rings::snap $value}] { }] um"
}
