# Inverter pair

source layout/cell.tcl
source layout/draw.tcl

# Metal1 space from a shield to the strips beside it
set shield_space 0.25

# Offset of each output track from the middle of its row
# Tracks 1.02 um apart couple the two outputs half as much as tracks at the Metal2 space.
set track_offset 0.51

# Diffusion gap that holds one shield between two end strips
set strip_inset [expr {$diffusion_enclosure + $contact / 2.0 - $strip_metal / 2.0}]
set island_gap [expr {2 * ($shield_space - $strip_inset) + $strip_metal}]

# Plan one row of islands centred on zero
# A dummy island ends each side, and each ABBA group between is two islands, A B and B A.
# Every island gap is the same, so each A and each B gate sees one
# gate 0.51 um away on one side and one across a gap on the other.
proc pair_row {rail length fingers} {
    global island_gap
    set dummy [list [list $rail $rail] [list $rail]]
    set islands [list $dummy]
    for {set group 0} {$group < $fingers / 2} {incr group} {
        lappend islands [list [list out_a $rail out_b] {in_a in_b}] [list [list out_b $rail out_a] {in_b in_a}]
    }
    lappend islands $dummy

    # Lay out each island from zero
    set plans {}
    set total [expr {-$island_gap}]
    foreach island $islands {
        lassign $island strips gates
        set layout [row_layout $strips [lrepeat [llength $gates] $length]]
        lappend plans [list $strips $gates $layout]
        set total [expr {$total + $island_gap + [lindex $layout 2]}]
    }

    # Place the islands and collect strips, gates and shields
    set left [expr {-$total / 2.0}]
    set row [dict create left $left right [expr {$left + $total}] islands {} strips {} gates {} shields {}]
    set last [expr {[llength $plans] - 1}]
    foreach plan $plans index [lsearch -all $plans *] {
        lassign $plan strips gates layout
        lassign [shift $layout $left] centres spans
        set right [expr {$left + [lindex $layout 2]}]
        dict lappend row islands [list $left $right $centres $spans]
        foreach centre $centres net $strips {
            dict lappend row strips [list $centre $net]
        }
        foreach span $spans net $gates {
            dict lappend row gates [list {*}$span $net]
        }
        if {$index < $last} {
            dict lappend row shields [expr {$right + $island_gap / 2.0}]
        }
        set left [expr {$right + $island_gap}]
    }
    return $row
}

# Centres of the strips or gates of one net, left to right
proc net_x {row key net} {
    set xs {}
    foreach item [dict get $row $key] {
        if {[lindex $item end] eq $net} {
            if {$key eq "gates"} {
                lappend xs [expr {([lindex $item 0] + [lindex $item 1]) / 2.0}]
            } else {
                lappend xs [lindex $item 0]
            }
        }
    }
    return $xs
}

# Draw the islands of a row
proc draw_row {row diffusion contact_type bottom width} {
    foreach island [dict get $row islands] {
        lassign $island left right centres spans
        mos_row $diffusion $contact_type $left $right $bottom $width $centres $spans
    }
}

# Draw a contacted poly pad with its Metal1
proc gate_pad {x y} {
    global bar_height contact
    square poly $x $y $bar_height
    square metal1 $x $y $bar_height
    square pc $x $y $contact
}

# Run a Metal2 track over a span and drop vias on the strips of its net
proc pair_track {row net y left right} {
    global wire via
    rect metal2 $left [expr {$y - $wire / 2.0}] $right [expr {$y + $wire / 2.0}]
    foreach x [net_x $row strips $net] {
        square via1 $x $y $via
    }
}

cell::generate inv_pair_cc {
    # Read the devices
    foreach {name type} {nmos_a sg13_lv_nmos nmos_b sg13_lv_nmos dummy_n_1 sg13_lv_nmos dummy_n_2 sg13_lv_nmos
            pmos_a sg13_lv_pmos pmos_b sg13_lv_pmos dummy_p_1 sg13_lv_pmos dummy_p_2 sg13_lv_pmos} {
        set device [device $name $type]
        lappend widths_[string index $type end-3] [dict get $device w]
        lappend lengths [dict get $device l]
        set fingers_$name [dict get $device nf]
    }

    # Check the finger plan
    if {[llength [lsort -unique -real $lengths]] != 1} {
        error "every gate of the pair needs one length"
    }
    if {[llength [lsort -unique -real $widths_n]] != 1 || [llength [lsort -unique -real $widths_p]] != 1} {
        error "each row needs one finger width, dummies included"
    }
    set fingers $fingers_nmos_a
    foreach name {nmos_a nmos_b pmos_a pmos_b} {
        if {[set fingers_$name] != $fingers} {
            error "$name: every device of the pair needs the same finger count"
        }
    }
    if {$fingers < 2 || $fingers % 2} {
        error "the ABBA plan needs an even finger count, the dict gives $fingers"
    }
    foreach name {dummy_n_1 dummy_n_2 dummy_p_1 dummy_p_2} {
        if {[set fingers_$name] != 1} {
            error "$name: an end dummy is one finger"
        }
    }
    set length [lindex $lengths 0]
    set width_n [lindex $widths_n 0]
    set width_p [lindex $widths_p 0]
    set least [expr {2 * $track_offset + $wire + 2 * $strip_overhang}]
    if {$width_n < $least} {
        error "an NMOS finger under $least um leaves no room for the two output tracks"
    }

    # Plan both rows on the same gate positions
    set row_n [pair_row vss $length $fingers]
    set row_p [pair_row vdd $length $fingers]
    set row_left [dict get $row_n left]
    set row_right [dict get $row_n right]
    set bars [expr {$bar_gap + $bar_height}]

    # Stack the rows, NMOS below, two pad rows between each row and the n-well
    set bottom_n 0.0
    set top_n [expr {$bottom_n + $width_n}]
    set box_n [list [expr {$row_left - $strip_overhang}] [expr {$bottom_n - $bars}] \
        [expr {$row_right + $strip_overhang}] [expr {$top_n + 2 * $bars}]]
    set well_to_box [expr {$rings::spacing + $rings::width + $rings::well_overlap}]
    set box_p_bottom [expr {[lindex $box_n 3] + $well_gap + $well_to_box}]
    set bottom_p [expr {$box_p_bottom + 2 * $bars}]
    set top_p [expr {$bottom_p + $width_p}]
    set box_p [list [lindex $box_n 0] $box_p_bottom [lindex $box_n 2] [expr {$top_p + $bars}]]

    # Draw the n-well ring and the PMOS row inside it
    set well [rings::nwell {*}$box_p vdd]
    draw_row $row_p pdiff pdc $bottom_p $width_p

    # Draw the NMOS row
    draw_row $row_n ndiff ndc $bottom_n $width_n

    # Draw the substrate ring around both
    lassign $well well_llx well_lly well_urx well_ury
    set outer [rings::psub $well_llx [lindex $box_n 1] $well_urx $well_ury vss]
    lassign $outer cell_llx cell_lly cell_urx cell_ury
    puts "$cell: rows and rings drawn, outer ring [join $outer { }] um"

    # Join the vss strips and shields to a bus on the substrate ring
    set vss_top [expr {$bottom_n - $bar_gap}]
    set vss_bottom [expr {[lindex $box_n 1] - $rings::spacing - $rings::width / 2.0}]
    rect metal1 $row_left $vss_bottom $row_right $vss_top
    foreach x [net_x $row_n strips vss] {
        rect metal1 [expr {$x - $strip_metal / 2.0}] $vss_top [expr {$x + $strip_metal / 2.0}] \
            [expr {$bottom_n + $strip_overhang}]
    }
    foreach x [dict get $row_n shields] {
        rect metal1 [expr {$x - $strip_metal / 2.0}] $vss_top [expr {$x + $strip_metal / 2.0}] \
            [expr {$top_n - $strip_overhang}]
    }

    # Join the vdd strips and shields to a bus on the n-well ring
    set vdd_bottom [expr {$top_p + $bar_gap}]
    set vdd_top [expr {[lindex $box_p 3] + $rings::spacing + $rings::width / 2.0}]
    rect metal1 $row_left $vdd_bottom $row_right $vdd_top
    foreach x [net_x $row_p strips vdd] {
        rect metal1 [expr {$x - $strip_metal / 2.0}] [expr {$top_p - $strip_overhang}] \
            [expr {$x + $strip_metal / 2.0}] $vdd_bottom
    }
    foreach x [dict get $row_p shields] {
        rect metal1 [expr {$x - $strip_metal / 2.0}] [expr {$bottom_p + $strip_overhang}] \
            [expr {$x + $strip_metal / 2.0}] $vdd_bottom
    }

    # Tie the dummy gates to their buses
    set pad_vss [expr {$vss_top - $bar_height / 2.0}]
    set pad_vdd [expr {$vdd_bottom + $bar_height / 2.0}]
    foreach x [net_x $row_n gates vss] {
        rect poly [expr {$x - $length / 2.0}] $vss_top [expr {$x + $length / 2.0}] $bottom_n
        gate_pad $x $pad_vss
    }
    foreach x [net_x $row_p gates vdd] {
        rect poly [expr {$x - $length / 2.0}] $top_p [expr {$x + $length / 2.0}] $vdd_bottom
        gate_pad $x $pad_vdd
    }

    # Contact every input gate on a pad between the rows
    set pad_n [expr {$top_n + $bar_gap + $bar_height / 2.0}]
    set pad_p [expr {$bottom_p - $bar_gap - $bar_height / 2.0}]
    foreach net {in_a in_b} {
        foreach x [net_x $row_n gates $net] {
            rect poly [expr {$x - $length / 2.0}] $top_n [expr {$x + $length / 2.0}] $pad_n
            gate_pad $x $pad_n
            rect poly [expr {$x - $length / 2.0}] $pad_p [expr {$x + $length / 2.0}] $bottom_p
            gate_pad $x $pad_p
        }
    }

    # Span every crossing wire over both outer out_a strips
    set out_a_x [net_x $row_n strips out_a]
    set span_left [expr {[lindex $out_a_x 0] - $wire / 2.0}]
    set span_right [expr {[lindex $out_a_x end] + $wire / 2.0}]

    # Join each input's pads with a Metal1 bar, in_a by the NMOS row and in_b by the PMOS row
    # Both bars run the full span, so each crosses both outputs' risers alike.
    set bar_y(in_a) [expr {$pad_n + $bars}]
    set bar_y(in_b) [expr {$pad_p - $bars}]
    foreach net {in_a in_b} {
        rect metal1 $span_left [expr {$bar_y($net) - $bar_height / 2.0}] \
            $span_right [expr {$bar_y($net) + $bar_height / 2.0}]
        foreach x [net_x $row_n gates $net] {
            rect metal2 [expr {$x - $wire / 2.0}] [expr {$pad_n - $bar_height / 2.0}] \
                [expr {$x + $wire / 2.0}] [expr {$pad_p + $bar_height / 2.0}]
            foreach y [list $pad_n $bar_y($net) $pad_p] {
                square via1 $x $y $via
            }
        }
    }

    # Run the output tracks about the middle of each row, out_a below
    set middle_n [expr {($bottom_n + $top_n) / 2.0}]
    set middle_p [expr {($bottom_p + $top_p) / 2.0}]
    set track_n(out_a) [expr {$middle_n - $track_offset}]
    set track_n(out_b) [expr {$middle_n + $track_offset}]
    set track_p(out_a) [expr {$middle_p - $track_offset}]
    set track_p(out_b) [expr {$middle_p + $track_offset}]
    foreach net {out_a out_b} {
        pair_track $row_n $net $track_n($net) $span_left $span_right
        pair_track $row_p $net $track_p($net) $span_left $span_right
    }

    # Lift out_a on Metal3 right of the centre and out_b at its mirror image
    # Each riser runs between the in_b and in_a risers, so both outputs see the same wiring.
    set gates_a [net_x $row_n gates in_a]
    set gates_b [net_x $row_n gates in_b]
    set riser_x [expr {([lindex $gates_a end] + [lindex $gates_b end]) / 2.0}]
    foreach net {out_a out_b} x [list $riser_x [expr {-$riser_x}]] {
        rect metal3 [expr {$x - $wire / 2.0}] [expr {$track_n($net) - $wire / 2.0}] \
            [expr {$x + $wire / 2.0}] [expr {$track_p($net) + $wire / 2.0}]
        square via2 $x $track_n($net) $via
        square via2 $x $track_p($net) $via
        set riser($net) $x
    }
    puts "$cell: rows $width_n and $width_p um, span [rings::snap $span_left] to [rings::snap $span_right] um"

    # Label the ports on the risers, inside the n-well ring
    set label_y [expr {$box_p_bottom - $rings::spacing - $rings::width / 2.0}]
    foreach net {in_a out_a in_b out_b} layer {metal2 metal3 metal2 metal3} {
        if {$layer eq "metal3"} {
            set x $riser($net)
        } else {
            set x [lindex [net_x $row_n gates $net] 0]
        }
        rings::port $net $layer [expr {$x - $wire / 2.0}] [expr {$label_y - 0.15}] \
            [expr {$x + $wire / 2.0}] [expr {$label_y + 0.15}]
    }

    # Label the supplies on the right side of each ring
    set well_ring_x [expr {$well_urx - $rings::well_overlap - $rings::width / 2.0}]
    set substrate_ring_x [expr {$cell_urx - $rings::width / 2.0}]
    set supply_y [expr {($bottom_p + $top_p) / 2.0}]
    rings::port vdd metal1 [expr {$well_ring_x - 0.3}] $supply_y [expr {$well_ring_x + 0.3}] [expr {$supply_y + 0.4}]
    rings::port vss metal1 [expr {$substrate_ring_x - 0.3}] $supply_y [expr {$substrate_ring_x + 0.3}] [expr {$supply_y + 0.4}]
}
