# Bias and trim DAC cell

source layout/cell.tcl
source layout/draw.tcl

# Rules in um
set island_gap 0.60
set strip_join 0.10
set via_end 0.15
set bar_clearance 1.30
set gate_pad 0.30
set pad_gap 0.25
set vbp_rise 0.40
set well_clearance 0.90
set resistor_pitch 1.50
set resistor_margin 2.0
set head_contact 0.28
set head_length 0.43
set head_metal 0.34
set top_via 0.62
set top_via_cut 0.42
set top_metal_width 1.64
set top_metal_enclosure 0.42
set plate_enclosure 0.60
set mim_inset 0.20
set cap_gap 3.0
set cap_rise 2.5
set island_drop 1.63
set extblock_enclosure 0.18
set extblock_boxes {}
set trim_step 1.40
set trim_pitch 1.0

# Strips of a device with sources on both ends
proc source_strips {fingers drain} {
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [expr {$i % 2 ? $drain : "s"}]
    }
    return $strips
}

# Plan a device's strips without drawing, return {centres width}
proc row_plan {name drain} {
    global spec
    set device [dict get $spec devices $name]
    set fingers [dict get $device nf]
    set layout [row_layout [source_strips $fingers $drain] [lrepeat $fingers [dict get $device l]]]
    return [list [lindex $layout 0] [lindex $layout 2]]
}

# Draw one device island and return {centres spans strips right bottom top}
# The island's top or bottom edge is at y, as anchor says.
proc island {name type left y anchor drain} {
    global endcap
    set device [device $name $type]
    set width [dict get $device w]
    set fingers [dict get $device nf]
    set strips [source_strips $fingers $drain]
    set layout [row_layout $strips [lrepeat $fingers [dict get $device l]]]
    lassign [shift $layout $left] centres spans
    set right [expr {$left + [lindex $layout 2]}]
    set bottom [expr {$anchor eq "top" ? $y - $width : $y}]
    set diffusion [expr {$type eq "sg13_lv_pmos" ? "pdiff pdc" : "ndiff ndc"}]
    mos_row {*}$diffusion $left $right $bottom $width $centres $spans
    return [list $centres $spans $strips $right $bottom [expr {$bottom + $width}]]
}

# Extend the M1 strips of one net to a level
proc strips_to {centres strips net from to} {
    global strip_metal
    foreach centre $centres strip $strips {
        if {$strip eq $net} {
            rect metal1 [expr {$centre - $strip_metal / 2.0}] [expr {min($from, $to)}] \
                [expr {$centre + $strip_metal / 2.0}] [expr {max($from, $to)}]
        }
    }
}

# Centres of the strips of one net
proc net_centres {centres strips net} {
    set found {}
    foreach centre $centres strip $strips {
        if {$strip eq $net} {
            lappend found $centre
        }
    }
    return $found
}

# Run a vertical wire on one metal, ends past the vias on them
proc riser {layer x from to} {
    global wire via_end
    rect $layer [expr {$x - $wire / 2.0}] [expr {min($from, $to) - $via_end}] \
        [expr {$x + $wire / 2.0}] [expr {max($from, $to) + $via_end}]
}

# Run a horizontal wire on one metal, ends past the vias on them
proc runner {layer y from to} {
    global wire via_end
    rect $layer [expr {min($from, $to) - $via_end}] [expr {$y - $wire / 2.0}] \
        [expr {max($from, $to) + $via_end}] [expr {$y + $wire / 2.0}]
}

# Draw one straight rppd body with contacted poly heads
proc resistor_body {x bottom width length} {
    global head_contact head_length head_metal contact
    set half [expr {$width / 2.0}]
    set top [expr {$bottom + $length}]
    rect pres [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    rect poly [expr {$x - $half}] [expr {$bottom - $head_length}] [expr {$x + $half}] $bottom
    rect poly [expr {$x - $half}] $top [expr {$x + $half}] [expr {$top + $head_length}]
    lappend ::extblock_boxes [rings::grow [list [expr {$x - $half}] [expr {$bottom - $head_length}] \
        [expr {$x + $half}] [expr {$top + $head_length}]] $::extblock_enclosure]
    set heads [list [expr {$bottom - $head_contact}] [expr {$top + $head_contact}]]
    foreach y $heads {
        square pc $x $y $contact
        square metal1 $x $y $head_metal
    }
    return $heads
}

# Draw one MIM with its plates and return the top plate box
proc mim {left bottom width length} {
    global plate_enclosure mim_inset
    set right [expr {$left + $width}]
    set top [expr {$bottom + $length}]
    rect metal5 [expr {$left - $plate_enclosure}] [expr {$bottom - $plate_enclosure}] \
        [expr {$right + $plate_enclosure}] [expr {$top + $plate_enclosure}]
    rect mimcap $left $bottom $right $top
    set plate [list [expr {$left + $mim_inset}] [expr {$bottom + $mim_inset}] \
        [expr {$right - $mim_inset}] [expr {$top - $mim_inset}]]
    rect mimcc {*}$plate
    rect metal6 {*}$plate
    return $plate
}

# Lift a line from Metal3 to a top plate through a TopMetal1 tab
proc top_plate_tab {x y plate} {
    global top_via top_via_cut top_metal_width top_metal_enclosure pad
    square metal3 $x $y $pad
    via_stack $x $y 3 5
    square metal5 $x $y $top_via
    square via5 $x $y $top_via
    set half [expr {$top_metal_width / 2.0}]
    rect metal6 [expr {$x - $half}] [expr {$y - $top_via_cut / 2.0 - $top_metal_enclosure}] \
        [expr {$x + $half}] [expr {[lindex $plate 1] + 0.01}]
}

# Tie a bottom plate down to a ring point through a Metal5 tab
proc bottom_plate_tie {x y plate_bottom} {
    global pad plate_enclosure
    set half [expr {$pad / 2.0}]
    rect metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$plate_bottom - $plate_enclosure + 0.01}]
    square metal1 $x $y $pad
    via_stack $x $y 1 5
}

# Write boxes on one GDS layer as a cell of their own
# Magic writes rppd without EXTBlock (111/0), and its types cannot carry that
# layer, so the boxes go into a GDS cell that Magic reads read-only and places.
proc gds_layer_cell {path name layer boxes} {
    set record {{type data} {
        return [binary format Sa* [expr {[string length $data] + 4}] [binary format S $type]$data]
    }}
    set dates [binary format S12 [lrepeat 12 0]]
    set text [expr {[string length $name] % 2 ? "$name\0" : $name}]
    set bytes [apply $record 0x0002 [binary format S 600]]
    append bytes [apply $record 0x0102 $dates]
    append bytes [apply $record 0x0206 $text]

    # Units of 1 nm, as excess-64 reals for 1e-3 um and 1e-9 m
    append bytes [apply $record 0x0305 [binary format H16H16 3e4189374bc6a7f0 3944b82fa09b5a54]]
    append bytes [apply $record 0x0502 $dates]
    append bytes [apply $record 0x0606 $text]
    foreach box $boxes {
        lassign [lmap value $box {expr {round($value * 1000)}}] x0 y0 x1 y1
        append bytes [apply $record 0x0800 ""]
        append bytes [apply $record 0x0D02 [binary format S $layer]]
        append bytes [apply $record 0x0E02 [binary format S 0]]
        append bytes [apply $record 0x1003 [binary format I10 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]]
        append bytes [apply $record 0x1100 ""]
    }
    append bytes [apply $record 0x0700 ""]
    append bytes [apply $record 0x0400 ""]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
}

cell::generate bias_rppd {
    set resistors [dict get $spec resistors]
    set capacitors [dict get $spec capacitors]

    # Order the DAC branches left to right
    set branches {
        {mirror_base mbase switch_base}
        {mirror_base_pair mbase {}}
        {mirror_4 m4 switch_4}
        {mirror_3 m3 switch_3}
        {mirror_2 m2 switch_2}
        {mirror_1 m1 switch_1}
        {mirror_0 m0 switch_0}
    }
    set bar_bottom $bar_gap
    set bar_top [expr {$bar_gap + $bar_height}]
    set bar_y [expr {($bar_bottom + $bar_top) / 2.0}]
    set sources {}

    # Draw the start-up kick device at the left end, its gate on a pad of its own
    set x 0.0
    lassign [island start_kick sg13_lv_nmos $x 0 top pgate] centres spans strips right bottom
    set row_bottom $bottom
    lappend sources [list $centres $strips $bottom]
    lassign [lindex $spans 0] gate_left gate_right
    set kick_gate_x [expr {($gate_left + $gate_right) / 2.0}]
    rect poly $gate_left 0 $gate_right $bar_top
    square pc $kick_gate_x $bar_y $contact
    square metal1 $kick_gate_x $bar_y $gate_pad
    square via1 $kick_gate_x $bar_y $via
    set kick_drain_x [lindex [net_centres $centres $strips pgate] 0]
    square via1 $kick_drain_x [expr {-$track_inset}] $via
    set x [expr {$right + $bar_clearance}]

    # Draw the degenerated core device, its sources left off the ring
    lassign [island reference_wide sg13_lv_nmos $x 0 top pgate] centres spans strips right bottom
    set row_bottom [expr {min($row_bottom, $bottom)}]
    set bar_left [lindex $spans 0 0]
    set gate_xs [gate_centres $spans 0 [expr {[llength $spans] - 1}]]
    set wide_drain_x [lindex [net_centres $centres $strips pgate] 0]
    square via1 $wide_drain_x [expr {-$track_inset}] $via
    set degen_y [expr {$bottom + $track_inset}]
    set degen_xs [net_centres $centres $strips s]
    foreach source_x $degen_xs {
        square via1 $source_x $degen_y $via
    }
    runner metal2 [expr {-$track_inset}] $kick_drain_x $wide_drain_x
    set x [expr {$right + $island_gap}]

    # Draw the reference diode, drain joined to the gate bar
    lassign [island reference sg13_lv_nmos $x 0 top nref] centres spans strips right bottom
    set row_bottom [expr {min($row_bottom, $bottom)}]
    lappend gate_xs {*}[gate_centres $spans 0 [expr {[llength $spans] - 1}]]
    strips_to $centres $strips nref -$strip_join $bar_y
    set nref_x [lindex [net_centres $centres $strips nref] 0]
    square via1 $nref_x $bar_y $via
    lappend sources [list $centres $strips $bottom]
    set x [expr {$right + $island_gap}]

    # Draw the start-up sense device on the same bar
    lassign [island start_sense sg13_lv_nmos $x 0 top start] centres spans strips right bottom
    set row_bottom [expr {min($row_bottom, $bottom)}]
    lappend gate_xs {*}[gate_centres $spans 0 [expr {[llength $spans] - 1}]]
    set sense_drain_x [lindex [net_centres $centres $strips start] 0]
    square via1 $sense_drain_x [expr {-$track_inset}] $via
    lappend sources [list $centres $strips $bottom]
    set x [expr {$right + $island_gap}]

    # Draw the mirrors and note each branch's drain
    set drains [dict create]
    foreach branch $branches {
        lassign $branch name net
        lassign [island $name sg13_lv_nmos $x 0 top $net] centres spans strips right bottom
        set row_bottom [expr {min($row_bottom, $bottom)}]
        lappend gate_xs {*}[gate_centres $spans 0 [expr {[llength $spans] - 1}]]
        set bar_right [lindex $spans end 1]
        lappend sources [list $centres $strips $bottom]
        set drain_xs [net_centres $centres $strips $net]
        foreach drain_x $drain_xs {
            square via1 $drain_x [expr {-$track_inset}] $via
        }
        dict lappend drains $net {*}$drain_xs
        set x [expr {$right + $island_gap}]
    }

    # Join every nref gate on one contacted bar
    rect poly $bar_left $bar_bottom $bar_right $bar_top
    rect metal1 $bar_left $bar_bottom $bar_right $bar_top
    foreach gate_x $gate_xs {
        square pc $gate_x $bar_y $contact
    }

    # Draw the vbn diode at the right end, gate joined to its drain
    set x [expr {$bar_right + $bar_clearance}]
    lassign [island diode_n sg13_lv_nmos $x 0 top vbn] centres spans strips right bottom
    set row_bottom [expr {min($row_bottom, $bottom)}]
    lappend sources [list $centres $strips $bottom]
    set vbn_x [lindex [net_centres $centres $strips vbn] 0]
    gate_bar $spans 0 0 $bar_bottom [gate_centres $spans 0 0]
    rect metal1 [lindex $spans 0 0] $bar_bottom [expr {$vbn_x + $strip_metal / 2.0}] $bar_top
    strips_to $centres $strips vbn -$strip_join $bar_top
    square via1 $vbn_x [expr {-$track_inset}] $via

    # Join multi-finger drains on Metal2 and note each branch's riser
    set risers [dict create]
    dict for {net xs} $drains {
        set xs [lsort -real $xs]
        if {[llength $xs] > 1} {
            runner metal2 [expr {-$track_inset}] [lindex $xs 0] [lindex $xs end]
        }
        dict set risers $net [lindex $xs 0]
    }

    # Draw the switches above their mirrors, gate pads below them
    set switch_bottom [expr {$bar_top + $pad_gap + $gate_pad + $endcap}]
    set pad_y [expr {$bar_top + $pad_gap + $gate_pad / 2.0}]
    set switch_drains {}
    set switch_top $switch_bottom
    set gate_ports {}
    foreach branch $branches {
        lassign $branch mirror net name
        if {$name eq ""} {
            continue
        }
        set source_x [dict get $risers $net]
        set left [expr {$source_x - $diffusion_enclosure - $contact / 2.0}]
        lassign [island $name sg13_lv_nmos $left $switch_bottom bottom vbp] centres spans strips right bottom top
        set switch_top [expr {max($switch_top, $top)}]
        set middle [expr {($bottom + $top) / 2.0}]
        square via1 $source_x $middle $via
        riser metal2 $source_x [expr {-$track_inset}] $middle
        set drain_x [lindex [net_centres $centres $strips vbp] 0]
        square via1 $drain_x $middle $via
        lappend switch_drains [list $drain_x $middle]

        # Contact the gate on a pad below the diffusion
        set gate_x [lindex [gate_centres $spans 0 0] 0]
        rect poly [expr {$gate_x - $gate_pad / 2.0}] [expr {$pad_y - $gate_pad / 2.0}] \
            [expr {$gate_x + $gate_pad / 2.0}] [expr {$bottom - $endcap}]
        square pc $gate_x $pad_y $contact
        square metal1 $gate_x $pad_y $gate_pad
        dict set gate_ports $name [list $gate_x $pad_y]
    }

    # Reach the base switch gate out to a Metal3 stack for vdd
    lassign [dict get $gate_ports switch_base] base_gate_x
    set base_stack_x [expr {$base_gate_x + 0.85}]
    runner metal1 $pad_y $base_gate_x [expr {$base_stack_x + $gate_pad / 2.0}]
    square metal1 $base_stack_x $pad_y $gate_pad
    via_stack $base_stack_x $pad_y 1 3
    if {$sense_drain_x + $wire > [lindex $switch_drains 0 0] - $wire} {
        error "the core risers reach the switch row"
    }

    # Plan the PMOS row above the NMOS rows
    set vbp_y [expr {$switch_top + $vbp_rise}]
    set well_bottom [expr {$switch_top + $well_clearance}]
    set well_to_box [expr {$rings::spacing + $rings::width + $rings::well_overlap}]
    set p_bottom [expr {$well_bottom + $well_to_box + $bar_gap + $bar_height}]
    set p_bar_bottom [expr {$p_bottom - $bar_gap - $bar_height}]
    set p_bar_y [expr {$p_bar_bottom + $bar_height / 2.0}]

    # Draw the start-up pull-up with its drain over the sense drain
    lassign [row_plan start_pull start] centres_s width_s
    set pull_left [expr {$sense_drain_x - [lindex $centres_s end]}]
    lassign [island start_pull sg13_lv_pmos $pull_left $p_bottom bottom start] centres_s spans_s strips_s right_s bottom_s top_s
    gate_bar $spans_s 0 0 $p_bar_bottom [gate_centres $spans_s 0 0]
    if {$nref_x - $wire / 2.0 < [lindex $spans_s 0 0] || $nref_x + $wire / 2.0 > [lindex $spans_s 0 1]} {
        error "the nref riser misses the pull-up gate bar"
    }

    # Draw the core mirror to its left, load diode first
    lassign [row_plan source_p nref] centres_c width_c
    set source_left [expr {$pull_left - $island_gap - $width_c}]
    lassign [island source_p sg13_lv_pmos $source_left $p_bottom bottom nref] centres_c spans_c strips_c
    lassign [row_plan load_p pgate] centres_l width_l
    set load_left [expr {$source_left - $island_gap - $width_l}]
    lassign [island load_p sg13_lv_pmos $load_left $p_bottom bottom pgate] centres_l spans_l strips_l
    set spans_core [concat $spans_l $spans_c]
    gate_bar $spans_core 0 1 $p_bar_bottom [gate_centres $spans_core 0 1]
    strips_to $centres_l $strips_l pgate $p_bar_bottom [expr {$p_bottom + $strip_join}]
    if {$wide_drain_x - $wire / 2.0 < [lindex $spans_core 0 0] || $wide_drain_x + $wire / 2.0 > [lindex $spans_core 1 1]} {
        error "the pgate riser misses the core mirror's gate bar"
    }

    # Run pgate, nref and start up to the PMOS row
    riser metal2 $wide_drain_x [expr {-$track_inset}] $p_bar_y
    square via1 $wide_drain_x $p_bar_y $via
    set pull_middle [expr {($bottom_s + $top_s) / 2.0}]
    riser metal2 $nref_x $bar_y $pull_middle
    square via1 $nref_x $p_bar_y $via
    set source_drain_x [lindex [net_centres $centres_c $strips_c nref] 0]
    square via1 $source_drain_x $pull_middle $via
    runner metal2 $pull_middle $source_drain_x $nref_x
    riser metal2 $sense_drain_x [expr {-$track_inset}] $pull_middle
    square via1 $sense_drain_x $pull_middle $via

    # Join the kick gate to start on Metal3
    riser metal2 $kick_gate_x $bar_y $vbp_y
    via_stack $kick_gate_x $vbp_y 2 3
    via_stack $sense_drain_x $vbp_y 2 3
    square metal3 $kick_gate_x $vbp_y $pad
    square metal3 $sense_drain_x $vbp_y $pad
    runner metal3 $vbp_y $kick_gate_x $sense_drain_x

    # Draw the PMOS mirror with its drain over the vbn diode's drain
    lassign [row_plan mirror_p vbn] centres_m
    set offset [expr {$vbn_x - [lindex $centres_m 1]}]
    lassign [island mirror_p sg13_lv_pmos $offset $p_bottom bottom vbn] centres_m spans_m strips_m right_m bottom_p top_p

    # Draw the PMOS diode to its left
    lassign [row_plan diode_p vbp] centres_d width_d
    set diode_left [expr {$offset - $island_gap - $width_d}]
    lassign [island diode_p sg13_lv_pmos $diode_left $p_bottom bottom vbp] centres_d spans_d strips_d right_d
    set vbp_x [lindex [net_centres $centres_d $strips_d vbp] 0]

    # Join both vbp gates on one bar below the row
    set spans_p [concat $spans_d $spans_m]
    set last_p [expr {[llength $spans_p] - 1}]
    gate_bar $spans_p 0 $last_p $p_bar_bottom [gate_centres $spans_p 0 $last_p]
    strips_to $centres_d $strips_d vbp $p_bar_bottom [expr {$bottom_p + $strip_join}]

    # Run vbp from the switch drains to the PMOS bar
    set track_xs $vbp_x
    foreach drain $switch_drains {
        lassign $drain drain_x middle
        riser metal2 $drain_x $middle $vbp_y
        lappend track_xs $drain_x
    }
    set track_xs [lsort -real $track_xs]
    rect metal2 [expr {[lindex $track_xs 0] - $wire / 2.0}] [expr {$vbp_y - $track / 2.0}] \
        [expr {[lindex $track_xs end] + $wire / 2.0}] [expr {$vbp_y + $track / 2.0}]
    riser metal2 $vbp_x $vbp_y $p_bar_y
    square via1 $vbp_x $p_bar_y $via
    if {[lindex $track_xs end] + $wire > $vbn_x - $wire} {
        error "the vbp track reaches the vbn riser"
    }

    # Run vbn from its diode to the PMOS mirror drain
    set p_middle [expr {($bottom_p + $top_p) / 2.0}]
    riser metal2 $vbn_x [expr {-$track_inset}] $p_middle
    square via1 $vbn_x $p_middle $via
    square via1 $vbp_x $p_middle $via

    # Draw one n-well ring around both PMOS groups
    set box_p [list [expr {$load_left - $strip_overhang}] $p_bar_bottom \
        [expr {$right_m + $strip_overhang}] [expr {$top_p + $strip_overhang}]]
    set well [rings::nwell {*}$box_p vdd]
    lassign $well well_llx well_lly well_urx well_ury
    set nwell_outer [rings::grow $well -$rings::well_overlap]
    lassign $nwell_outer nw_llx nw_lly nw_urx nw_ury
    set nwell_top_y [expr {$nw_ury - $rings::width / 2.0}]
    foreach centres [list $centres_l $centres_c $centres_s $centres_d $centres_m] \
        strips [list $strips_l $strips_c $strips_s $strips_d $strips_m] \
        top [list $top_p $top_p $top_s $top_p $top_p] {
        strips_to $centres $strips s [expr {$top - $strip_join}] $nwell_top_y
    }
    if {$well_lly < $switch_top + 0.3} {
        error "the n-well comes too close to the switches"
    }

    # Tie the base switch gate to the n-well ring on Metal3
    set tie_x [expr {$base_stack_x + 1.5}]
    via_stack $tie_x $nwell_top_y 1 3
    riser metal3 $base_stack_x $pad_y $nwell_top_y
    runner metal3 $nwell_top_y $base_stack_x $tie_x

    # Place the resistor bodies left of the NMOS row, bottom heads on the degen runner
    set bodies [lsort [dict keys $resistors]]
    set count [llength $bodies]
    if {$count != 2} {
        error "two rppd bodies are expected, the dict gives $count"
    }
    set heads {}
    set index 0
    foreach name $bodies {
        set body [dict get $resistors $name]
        if {[dict get $body type] ne "rppd"} {
            error "$name: expected rppd"
        }
        set body_x [expr {-$resistor_margin - ($count - 1 - $index) * $resistor_pitch}]
        lappend heads [list $body_x {*}[resistor_body $body_x [expr {$degen_y + $head_contact}] \
            [dict get $body w] [dict get $body l]]]
        incr index
    }
    lassign [lindex $heads 0] first_x first_bottom first_top
    lassign [lindex $heads 1] last_x last_bottom last_top

    # Join the tops, take degen from the first bottom and vss from the last
    runner metal1 $first_top $first_x $last_x
    square metal1 $first_x $first_bottom $pad
    square via1 $first_x $first_bottom $via
    runner metal2 $degen_y $first_x [lindex $degen_xs end]

    # Draw the substrate ring around everything
    set res_left [expr {$first_x - 0.25 - 1.0}]
    set box [list $res_left [expr {$row_bottom - $endcap}] [expr {$well_urx + 0.2}] $well_ury]
    set outer [rings::psub {*}$box vss]
    lassign $outer cell_llx cell_lly cell_urx cell_ury
    set psub_bottom_y [expr {$cell_lly + $rings::width / 2.0}]
    set psub_top_y [expr {$cell_ury - $rings::width / 2.0}]
    riser metal1 $last_x $psub_bottom_y $last_bottom
    puts "$cell: rows and rings drawn, outer ring [join $outer { }] um"

    # Run every grounded NMOS source down to the ring
    foreach entry $sources {
        lassign $entry centres strips bottom
        strips_to $centres $strips s [expr {$bottom + $strip_join}] $psub_bottom_y
    }

    # Place the two MIMs above the rings, vbp left and vbn right
    set cap_p [dict get $capacitors decouple_p]
    set cap_n [dict get $capacitors decouple_n]
    set cap_middle [expr {($vbp_x + $vbn_x) / 2.0}]
    set mim_bottom [expr {$cell_ury + $cap_rise}]
    set width_p [dict get $cap_p w]
    set width_n [dict get $cap_n w]
    set left_p [expr {$cap_middle - $cap_gap / 2.0 - $width_p}]
    set left_n [expr {$cap_middle + $cap_gap / 2.0}]
    set plate_p [mim $left_p $mim_bottom $width_p [dict get $cap_p l]]
    set plate_n [mim $left_n $mim_bottom $width_n [dict get $cap_n l]]

    # Lift vbp and vbn to their top plates at the middle of each MIM
    set island_y [expr {$mim_bottom - $island_drop}]
    set island_p [expr {$left_p + $width_p / 2.0}]
    set island_n [expr {$left_n + $width_n / 2.0}]
    foreach line_x [list $vbp_x $vbn_x] island_x [list $island_p $island_n] plate [list $plate_p $plate_n] {
        riser metal2 $line_x $p_middle $island_y
        square metal2 $line_x $island_y $pad
        via_stack $line_x $island_y 2 3
        runner metal3 $island_y $line_x $island_x
        top_plate_tab $island_x $island_y $plate
    }

    # Tie the vbp bottom plate to vdd and the vbn bottom plate to vss
    bottom_plate_tie [expr {$left_p + 2.0}] $nwell_top_y $mim_bottom
    bottom_plate_tie [expr {$cell_urx - $rings::width / 2.0}] $psub_top_y $mim_bottom

    # Carry each trim gate to a Metal4 wire down to the cell's bottom edge
    # The via stack sits left of the switch's source riser, since on the drain side it couples to vbp.
    set trim_xs {}
    foreach bit {0 1 2 3 4} {
        lassign [dict get $gate_ports switch_$bit] gate_x gate_y
        set trim_x [expr {$gate_x - $trim_step}]
        runner metal1 $gate_y $trim_x $gate_x
        via_stack $trim_x $gate_y 1 4
        rect metal4 [expr {$trim_x - $wire / 2.0}] $cell_lly [expr {$trim_x + $wire / 2.0}] \
            [expr {$gate_y + $via_end}]
        lappend trim_xs $trim_x
    }
    set trim_xs [lsort -real $trim_xs]
    foreach left [lrange $trim_xs 0 end-1] right [lrange $trim_xs 1 end] {
        if {$right - $left < $trim_pitch} {
            error "the trim wires at $left and $right um are closer than $trim_pitch um"
        }
    }

    # Label the ports
    foreach bit {0 1 2 3 4} {
        lassign [dict get $gate_ports switch_$bit] gate_x
        set trim_x [expr {$gate_x - $trim_step}]
        rings::port trim$bit metal4 [expr {$trim_x - $wire / 2.0}] $cell_lly \
            [expr {$trim_x + $wire / 2.0}] [expr {$cell_lly + $wire}]
    }
    rings::port vbn metal2 [expr {$vbn_x - 0.1}] [expr {$island_y - 1.0}] [expr {$vbn_x + 0.1}] [expr {$island_y - 0.8}]
    rings::port vbp metal2 [expr {$vbp_x - 0.1}] [expr {$island_y - 1.0}] [expr {$vbp_x + 0.1}] [expr {$island_y - 0.8}]
    rings::port vdd metal1 [expr {$nw_urx - $rings::width}] [expr {$p_middle - 0.2}] $nw_urx [expr {$p_middle + 0.2}]
    rings::port vss metal1 $cell_llx [expr {$p_middle - 0.2}] [expr {$cell_llx + $rings::width}] [expr {$p_middle + 0.2}]

    # Add EXTBlock over every rppd body through a read-only GDS cell
    set block_cell ${cell}_extblock
    set block_path [file normalize $block_cell.gds]
    gds_layer_cell $block_path $block_cell 111 $extblock_boxes
    gds readonly true
    gds read $block_path
    load $cell -silent
    box values 0 0 0 0
    getcell $block_cell child 0 0 parent 0 0

    # Write the subcell's own .mag, which the guard-ring check reads
    writeall force $block_cell
}
