# Capacitor array cell

source layout/cell.tcl
source layout/draw.tcl

# Kit rules in um, from the kit's KLayout deck unless noted
namespace eval rule {
    variable mim_enclosure 0.6
    variable top_width 1.64
    variable top_space 1.64
    variable metal5_wide_space 0.24

    # TopVia1 as Magic draws it (cut plus Metal5 enclosure) and its TopMetal1 margin
    variable topvia 0.62
    variable topvia_margin 0.32

    # Magic's MIM rules for vias near a plate, kept so Magic's own DRC stays clean
    variable topvia_mim_space 1.12
    variable via4_mim_space 0.81

    # Via1 to Via4 as Magic draws them, and a stack pad of at least Mn.d area
    variable via 0.2
    variable pad 0.38

    # Contact, poly and Metal1 sizes of the switch
    variable contact 0.16
    variable contact_poly_space 0.11
    variable contact_enclosure 0.07
    variable metal1_width 0.3
    variable metal1_enclosure 0.05
    variable metal1_space 0.18
    variable poly_space_active 0.07
    variable poly_endcap 0.18
    variable device_space 0.3

    # Gate contact offset from the inner strip, clear of its Metal1 and the drain's Metal2 pad
    variable poly_contact_offset 0.62
}

# Stack Via1 to Via4 on one point, Metal2 to Metal4 pads first
proc drain_stack {x y} {
    foreach metal {m2 m3 m4} {
        square $metal $x $y $rule::pad
    }
    foreach cut {via1 via2 via3 via4} {
        square $cut $x $y $rule::via
    }
}

# Draw one MIM unit with its plates
proc mim_unit {x w l} {
    set top_w [expr {max($w, $rule::top_width)}]
    set top_l [expr {max($l, $rule::top_width)}]

    # Paint the plates and the MIM contact
    rect m6 [expr {$x - $top_w / 2.0}] [expr {($l - $top_l) / 2.0}] \
        [expr {$x + $top_w / 2.0}] [expr {($l + $top_l) / 2.0}]
    set enclosure $rule::mim_enclosure
    rect m5 [expr {$x - $w / 2.0 - $enclosure}] [expr {-$enclosure}] \
        [expr {$x + $w / 2.0 + $enclosure}] [expr {$l + $enclosure}]
    rect mimcc [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $l
}

# Tie a dummy's top plate to its bottom plate on the outer side
proc dummy_tie {x w l side} {
    set edge [expr {$x + $side * $w / 2.0}]
    set near [expr {$edge + $side * $rule::topvia_mim_space}]
    set far [expr {$near + $side * $rule::topvia}]
    set middle [expr {$l / 2.0}]
    set half_via [expr {$rule::topvia / 2.0}]
    set top_l [expr {max($l, $rule::top_width)}]

    # Extend both plates over the TopVia1
    set inner [expr {$x - $side * max($w, $rule::top_width) / 2.0}]
    set outer [expr {$far + $side * $rule::topvia_margin}]
    rect m6 [expr {min($inner, $outer)}] [expr {($l - $top_l) / 2.0}] \
        [expr {max($inner, $outer)}] [expr {($l + $top_l) / 2.0}]
    rect m5 [expr {min($edge, $far)}] [expr {-$rule::mim_enclosure}] \
        [expr {max($edge, $far)}] [expr {$l + $rule::mim_enclosure}]
    rect via5 [expr {min($near, $far)}] [expr {$middle - $half_via}] \
        [expr {max($near, $far)}] [expr {$middle + $half_via}]
}

# Draw one switch below its unit and return {source_xs gate_x gate_y}
# The drain sits under the plate centre, the gate contact on the side facing dir.
proc draw_switch {x dir w l nf} {
    set contact $rule::contact
    set half_contact [expr {$contact / 2.0}]
    set half_metal [expr {$rule::metal1_width / 2.0}]
    set strip_pitch [expr {$contact + 2 * $rule::contact_poly_space + $l}]

    # Centre the drain under the Via4, clear of the MIM
    set y [expr {-$rule::via4_mim_space - $rule::via / 2.0}]
    set y0 [expr {$y - $w / 2.0}]
    set y1 [expr {$y + $w / 2.0}]

    # Number strips from the outer end, sources even, drains odd
    set drain_strip [expr {1 + 2 * (($nf - 1) / 4)}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $drain_strip) * $strip_pitch * $dir}]
    }
    set first [lindex $strips 0]
    set last [lindex $strips end]
    set diffusion_end [expr {$half_contact + $rule::contact_enclosure}]

    # Paint the diffusion
    rect ndiff [expr {min($first, $last) - $diffusion_end}] $y0 \
        [expr {max($first, $last) + $diffusion_end}] $y1

    # Paint the gate fingers and the poly bar that joins them
    set gate_x [expr {$last + $dir * $rule::poly_contact_offset}]
    set bar_top [expr {$y0 - $rule::poly_space_active}]
    set bar_bottom [expr {$bar_top - $contact - 2 * $rule::contact_enclosure}]
    set pad [expr {$half_contact + $rule::contact_enclosure}]
    for {set k 0} {$k < $nf} {incr k} {
        set left [expr {[lindex $strips $k] + $dir * ($half_contact + $rule::contact_poly_space)}]
        set right [expr {$left + $dir * $l}]
        rect poly [expr {min($left, $right)}] $bar_bottom \
            [expr {max($left, $right)}] [expr {$y1 + $rule::poly_endcap}]
    }
    set finger [expr {$first + $dir * ($half_contact + $rule::contact_poly_space)}]
    rect poly [expr {min($finger, $gate_x - $pad)}] $bar_bottom \
        [expr {max($finger, $gate_x + $pad)}] $bar_top

    # Contact the gate on the poly bar
    set gate_y [expr {($bar_top + $bar_bottom) / 2.0}]
    rect m1 [expr {$gate_x - $half_metal}] [expr {$gate_y - $half_metal}] \
        [expr {$gate_x + $half_metal}] [expr {$gate_y + $half_metal}]
    square pc $gate_x $gate_y $contact

    # Contact every strip
    set contact_y0 [expr {$y0 + $rule::contact_enclosure}]
    set contact_y1 [expr {$y1 - $rule::contact_enclosure}]
    set metal_y0 [expr {min($contact_y0 - $rule::metal1_enclosure, $y - $rule::pad / 2.0)}]
    set metal_y1 [expr {max($contact_y1 + $rule::metal1_enclosure, $y + $rule::pad / 2.0)}]
    set sources {}
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [lindex $strips $k]
        if {$k % 2 == 0} {
            lappend sources $strip
            rect m1 [expr {$strip - $half_metal}] [expr {$contact_y0 - $rule::metal1_enclosure}] \
                [expr {$strip + $half_metal}] [expr {$contact_y1 + $rule::metal1_enclosure}]
        } else {
            lappend drains $strip
            rect m1 [expr {$strip - $half_metal}] $metal_y0 [expr {$strip + $half_metal}] $metal_y1
        }
        rect ndc [expr {$strip - $half_contact}] $contact_y0 [expr {$strip + $half_contact}] $contact_y1
    }

    # Join several drains on Metal1 above the sources
    if {[llength $drains] > 1} {
        set join_y0 [expr {$contact_y1 + $rule::metal1_enclosure + $rule::metal1_space}]
        set join_y1 [expr {$join_y0 + $rule::metal1_width}]
        foreach strip $drains {
            rect m1 [expr {$strip - $half_metal}] $metal_y1 [expr {$strip + $half_metal}] $join_y1
        }
        rect m1 [expr {min([lindex $drains 0], [lindex $drains end]) - $half_metal}] $join_y0 \
            [expr {max([lindex $drains 0], [lindex $drains end]) + $half_metal}] $join_y1
    }

    # Lift the drain to a Metal5 tab on the plate
    set tab [expr {$rule::via / 2.0 + $rule::metal1_enclosure}]
    rect m5 [expr {$x - $tab}] [expr {$y - $tab}] [expr {$x + $tab}] [expr {-$rule::mim_enclosure}]
    drain_stack $x $y

    return [list $sources $gate_x $gate_y]
}

# Draw cap_array unless a wrapper names another cell of the same layout
if {![info exists array_cell]} {
    set array_cell cap_array
}

cell::generate $array_cell {
    units microns

    # Read the unit, switch and row from the spec
    set unit [dict get $spec unit]
    set w [dict get $unit w]
    set l [dict get $unit l]
    set switch_spec [dict get $spec switch]
    set switch_w [dict get $switch_spec w]
    set switch_l [dict get $switch_spec l]
    set switch_nf [dict get $switch_spec nf]
    set unit_ports [dict get $spec units]
    set dummies [dict get $spec dummies]
    set contacted [rings::snap [expr {$rule::contact + 2 * $rule::contact_enclosure}]]
    if {$switch_w < $contacted} {
        error "switch w $switch_w is under $contacted um, too narrow for a diffusion contact"
    }
    if {$dummies % 2 != 0} {
        error "dummies must be even to split them over both ends: $dummies"
    }

    # Pitch for TopMetal1 and Metal5 spacing, and for two facing switches
    set top_w [expr {max($w, $rule::top_width)}]
    set strip_pitch [expr {$rule::contact + 2 * $rule::contact_poly_space + $switch_l}]
    set drain_strip [expr {1 + 2 * (($switch_nf - 1) / 4)}]
    set outer_reach [expr {$drain_strip * $strip_pitch + $rule::metal1_width / 2.0}]
    set inner_reach [expr {($switch_nf - $drain_strip) * $strip_pitch \
        + $rule::poly_contact_offset + $rule::metal1_width / 2.0}]
    set pitch [rings::snap [expr {max($top_w + $rule::top_space, \
        $w + 2 * $rule::mim_enclosure + $rule::metal5_wide_space, \
        2 * $inner_reach + $rule::device_space, \
        $inner_reach + $outer_reach + $rule::device_space)}]]

    # Place the row symmetric about x = 0, half the dummies at each end
    set count [expr {[llength $unit_ports] + $dummies}]
    set kinds [concat [lrepeat [expr {$dummies / 2}] dummy] $unit_ports [lrepeat [expr {$dummies / 2}] dummy]]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {($i - ($count - 1) / 2.0) * $pitch}]
    }

    # Draw units, switches and dummies
    set gates {}
    set sources {}
    set dummy_plates {}
    foreach kind $kinds x $centres {
        mim_unit $x $w $l
        set side [expr {$x < 0 ? -1 : 1}]
        if {$kind eq "dummy"} {
            dummy_tie $x $w $l $side
            lappend dummy_plates [list $x $side]
            continue
        }
        lassign [draw_switch $x [expr {-$side}] $switch_w $switch_l $switch_nf] unit_sources gate_x gate_y
        lappend gates $gate_x
        lappend sources {*}$unit_sources
        rings::port $kind metal6 [expr {$x - 0.2}] [expr {$l / 2.0 - 0.2}] \
            [expr {$x + 0.2}] [expr {$l / 2.0 + 0.2}]
    }

    # Join the gates on a Metal2 bus below them
    set half_metal [expr {$rule::metal1_width / 2.0}]
    set bus_middle [expr {$gate_y - $rule::contact / 2.0 - $rule::metal1_enclosure - $rule::via / 2.0}]
    set bus_y0 [expr {$bus_middle - $rule::metal1_width / 2.0}]
    set bus_y1 [expr {$bus_middle + $rule::metal1_width / 2.0}]
    foreach gate_x $gates {
        rect m1 [expr {$gate_x - $half_metal}] $bus_y0 [expr {$gate_x + $half_metal}] $gate_y
    }
    set gates [lsort -real $gates]
    rect m2 [expr {[lindex $gates 0] - $half_metal}] $bus_y0 [expr {[lindex $gates end] + $half_metal}] $bus_y1
    foreach gate_x $gates {
        square via1 $gate_x $bus_middle $rule::via
    }

    # Draw the substrate ring around the whole row
    select top cell
    set core [box values]
    select clear
    set ring_width [dict get $primitives guard_ring ring_width]
    set ring_middle [expr {$ring_width / 2.0}]

    # Widen the core to a wrapper's outer width, keeping the row centred
    if {[info exists array_width]} {
        set half [expr {$array_width / 2.0 - [dict get $primitives guard_ring spacing] - $ring_width}]
        lassign $core core_x0 core_y0 core_x1 core_y1
        if {$core_x0 < -$half - 1e-6 || $core_x1 > $half + 1e-6} {
            error "row from $core_x0 to $core_x1 um does not fit an outer width of $array_width um"
        }
        set core [list [expr {-$half}] $core_y0 $half $core_y1]
    }
    set outer [rings::psub {*}$core vss]
    lassign $outer ring_x0 ring_y0 ring_x1 ring_y1

    # Run each source down to the ring
    set contact_top [expr {-$rule::via4_mim_space - $rule::via / 2.0 + $switch_w / 2.0 \
        - $rule::contact_enclosure + $rule::metal1_enclosure}]
    foreach source_x $sources {
        rect m1 [expr {$source_x - $half_metal}] [expr {$ring_y0 + $ring_middle}] \
            [expr {$source_x + $half_metal}] $contact_top
    }

    # Tie each dummy's plates down to the ring
    foreach entry $dummy_plates {
        lassign $entry x side
        set ring_x [expr {$side < 0 ? $ring_x0 + $ring_middle : $ring_x1 - $ring_middle}]
        set edge [expr {$x + $side * ($w / 2.0 + $rule::mim_enclosure)}]
        set reach [expr {$ring_x + $side * $rule::pad / 2.0}]
        rect m5 [expr {min($edge, $reach)}] [expr {-$rule::mim_enclosure}] \
            [expr {max($edge, $reach)}] [expr {$l + $rule::mim_enclosure}]
        drain_stack $ring_x [expr {$l / 2.0}]
    }

    # Bring en across the bottom of the ring on Metal2
    rect m2 [expr {-$half_metal}] $ring_y0 $half_metal $bus_y1
    rings::port en metal2 [expr {-$half_metal}] $ring_y0 $half_metal [expr {$ring_y0 + $ring_width}]

    # Label vss on the left side of the ring
    set middle [expr {($ring_y0 + $ring_y1) / 2.0}]
    rings::port vss metal1 $ring_x0 [expr {$middle - 0.2}] [expr {$ring_x0 + $ring_width}] [expr {$middle + 0.2}]

    # Report the pitch
    puts "$cell: unit pitch $pitch um"
}
