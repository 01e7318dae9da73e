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

    # Metal4 wire of a group's outer rows, and its space to the stack pads
    variable metal4_width 0.2
    variable metal4_space 0.21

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

# Draw one MIM unit with its plates, its MIM from base to base + l
proc mim_unit {x w l {base 0}} {
    set top_w [expr {max($w, $rule::top_width)}]
    set top_l [expr {max($l, $rule::top_width)}]

    # Paint the plates and the MIM contact
    rect m6 [expr {$x - $top_w / 2.0}] [expr {$base + ($l - $top_l) / 2.0}] \
        [expr {$x + $top_w / 2.0}] [expr {$base + ($l + $top_l) / 2.0}]
    set enclosure $rule::mim_enclosure
    rect m5 [expr {$x - $w / 2.0 - $enclosure}] [expr {$base - $enclosure}] \
        [expr {$x + $w / 2.0 + $enclosure}] [expr {$base + $l + $enclosure}]
    rect mimcc [expr {$x - $w / 2.0}] $base [expr {$x + $w / 2.0}] [expr {$base + $l}]
}

# Tie a dummy's top plate to its bottom plate on the outer side
proc dummy_tie {x w l side {base 0}} {
    set edge [expr {$x + $side * $w / 2.0}]
    set near [expr {$edge + $side * $rule::topvia_mim_space}]
    set far [expr {$near + $side * $rule::topvia}]
    set middle [expr {$base + $l / 2.0}]
    set half_via [expr {$rule::topvia / 2.0}]
    set top_l [expr {max($l, $rule::top_width)}]

    # Extend both plates over the TopVia1
    set inner [expr {$x - $side * max($w, $rule::top_width) / 2.0}]
    set outer [expr {$far + $side * $rule::topvia_margin}]
    rect m6 [expr {min($inner, $outer)}] [expr {$base + ($l - $top_l) / 2.0}] \
        [expr {max($inner, $outer)}] [expr {$base + ($l + $top_l) / 2.0}]
    rect m5 [expr {min($edge, $far)}] [expr {$base - $rule::mim_enclosure}] \
        [expr {max($edge, $far)}] [expr {$base + $l + $rule::mim_enclosure}]
    rect via5 [expr {min($near, $far)}] [expr {$middle - $half_via}] \
        [expr {max($near, $far)}] [expr {$middle + $half_via}]
}

# Draw one switch and return {source_xs gate_x gate_y}
# The drain sits under the plate centre, the gate contact on the side facing dir.
# The diffusion is centred on y, by default under the Via4 of a unit whose MIM starts at 0.
proc draw_switch {x dir w l nf {y ""}} {
    set contact $rule::contact
    set half_contact [expr {$contact / 2.0}]
    set half_metal [expr {$rule::metal1_width / 2.0}]
    set strip_pitch [expr {$contact + 2 * $rule::contact_poly_space + $l}]

    # Centre the drain under the Via4, clear of the MIM
    if {$y eq ""} {
        set y [expr {-$rule::via4_mim_space - $rule::via / 2.0}]
    }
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

    return [list $sources $gate_x $gate_y]
}

# Lift a drain at x, y to a Metal5 tab that reaches the plate's edge at edge
proc plate_tab {x y edge} {
    set tab [expr {$rule::via / 2.0 + $rule::metal1_enclosure}]
    rect m5 [expr {$x - $tab}] [expr {min($y - $tab, $edge)}] [expr {$x + $tab}] [expr {max($y + $tab, $edge)}]
    drain_stack $x $y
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
    set group [expr {[dict exists $spec group] ? [dict get $spec group] : 1}]
    if {![string is integer -strict $group] || $group < 1 || ($group > 1 && $group % 2 != 0)} {
        error "group must be 1 or an even count of rows: $group"
    }
    if {$dummies % $group != 0} {
        error "dummies must split evenly over $group rows: $dummies"
    }
    set dummies [expr {$dummies / $group}]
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
    set side_sources {}
    set dummy_plates {}
    if {$group == 1} {
        foreach kind $kinds x $centres {
            mim_unit $x $w $l
            set side [expr {$x < 0 ? -1 : 1}]
            if {$kind eq "dummy"} {
                dummy_tie $x $w $l $side
                lappend dummy_plates [list $x $side 0]
                continue
            }
            lassign [draw_switch $x [expr {-$side}] $switch_w $switch_l $switch_nf] unit_sources gate_x gate_y
            plate_tab $x [expr {-$rule::via4_mim_space - $rule::via / 2.0}] [expr {-$rule::mim_enclosure}]
            lappend gates $gate_x
            lappend sources {*}$unit_sources
            rings::port $kind metal6 [expr {$x - 0.2}] [expr {$l / 2.0 - 0.2}] \
                [expr {$x + 0.2}] [expr {$l / 2.0 + 0.2}]
        }
    } else {
        # Stack the rows around one shared switch for each unit port
        # Rows under the switch are mirrored, so that the two middle rows' stacks sit on its
        # drain, each at the centre of its own segment as in the single cell. The outer rows
        # reach the segments between them on Metal4.
        set stack_offset [expr {$rule::via4_mim_space + $rule::via / 2.0}]
        set segment [expr {$switch_w / $group}]
        set half_group [expr {$group / 2}]
        set row_pitch [rings::snap [expr {max($l, $rule::top_width) + $rule::top_space}]]
        set rows {}
        for {set row 0} {$row < $group} {incr row} {
            if {$row < $half_group} {
                set base [expr {$segment / 2.0 - $stack_offset - $l - ($half_group - 1 - $row) * $row_pitch}]
                set stack_y [expr {$base + $l + $stack_offset}]
                set edge [expr {$base + $l + $rule::mim_enclosure}]
                set landing [expr {$half_group - 1 - $row}]
            } else {
                set base [expr {$switch_w - $segment / 2.0 + $stack_offset + ($row - $half_group) * $row_pitch}]
                set stack_y [expr {$base - $stack_offset}]
                set edge [expr {$base - $rule::mim_enclosure}]
                set landing [expr {$group - 1 - ($row - $half_group)}]
            }
            lappend rows [list $base $stack_y $edge [expr {($landing + 0.5) * $segment}]]
        }

        # Draw the rows
        set wire_offset [expr {$rule::pad / 2.0 + $rule::metal4_space + $rule::metal4_width / 2.0}]
        set half_wire [expr {$rule::metal4_width / 2.0}]
        foreach entry $rows {
            lassign $entry base stack_y edge landing_y
            foreach kind $kinds x $centres {
                mim_unit $x $w $l $base
                set side [expr {$x < 0 ? -1 : 1}]
                if {$kind eq "dummy"} {
                    dummy_tie $x $w $l $side $base
                    lappend dummy_plates [list $x $side $base]
                    continue
                }
                plate_tab $x $stack_y $edge
                if {abs($stack_y - $landing_y) < 1e-6} {
                    continue
                }

                # Land the outer row's Via1 on a Metal1 pad, so that its stack stays whole
                square m1 $x $stack_y $rule::pad

                # Run an outer row's wire beside the middle row's stack to its own landing
                set wire_x [expr {$x + $side * $wire_offset}]
                rect m4 [expr {min($x, $wire_x) - $half_wire}] [expr {$stack_y - $half_wire}] \
                    [expr {max($x, $wire_x) + $half_wire}] [expr {$stack_y + $half_wire}]
                rect m4 [expr {$wire_x - $half_wire}] [expr {min($stack_y, $landing_y) - $half_wire}] \
                    [expr {$wire_x + $half_wire}] [expr {max($stack_y, $landing_y) + $half_wire}]
                rect m4 [expr {min($x, $wire_x) - $half_wire}] [expr {$landing_y - $half_wire}] \
                    [expr {max($x, $wire_x) + $half_wire}] [expr {$landing_y + $half_wire}]
                foreach metal {m2 m3 m4} {
                    square $metal $x $landing_y $rule::pad
                }
                foreach cut {via1 via2 via3} {
                    square $cut $x $landing_y $rule::via
                }
            }
        }

        # Draw the shared switches and join each port's top plates on TopMetal1
        set top_l [expr {max($l, $rule::top_width)}]
        set lowest [lindex $rows 0 0]
        set highest [lindex $rows end 0]
        foreach kind $kinds x $centres {
            if {$kind eq "dummy"} {
                continue
            }
            set side [expr {$x < 0 ? -1 : 1}]
            lassign [draw_switch $x [expr {-$side}] $switch_w $switch_l $switch_nf [expr {$switch_w / 2.0}]] \
                unit_sources gate_x gate_y
            lappend gates $gate_x
            foreach source_x $unit_sources {
                lappend side_sources [list $source_x $side]
            }
            rect m6 [expr {$x - $top_w / 2.0}] [expr {$lowest + ($l - $top_l) / 2.0}] \
                [expr {$x + $top_w / 2.0}] [expr {$highest + ($l + $top_l) / 2.0}]
            rings::port $kind metal6 [expr {$x - 0.2}] [expr {$lowest + $l / 2.0 - 0.2}] \
                [expr {$x + 0.2}] [expr {$lowest + $l / 2.0 + 0.2}]
        }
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
        lassign $entry x side base
        set ring_x [expr {$side < 0 ? $ring_x0 + $ring_middle : $ring_x1 - $ring_middle}]
        set edge [expr {$x + $side * ($w / 2.0 + $rule::mim_enclosure)}]
        set reach [expr {$ring_x + $side * $rule::pad / 2.0}]
        rect m5 [expr {min($edge, $reach)}] [expr {$base - $rule::mim_enclosure}] \
            [expr {max($edge, $reach)}] [expr {$base + $l + $rule::mim_enclosure}]
        drain_stack $ring_x [expr {$base + $l / 2.0}]
    }

    # Run each shared switch's source out to the side of the ring
    foreach entry $side_sources {
        lassign $entry source_x side
        set ring_x [expr {$side < 0 ? $ring_x0 + $ring_middle : $ring_x1 - $ring_middle}]
        rect m1 [expr {min($source_x, $ring_x)}] [expr {$switch_w / 2.0 - $half_metal}] \
            [expr {max($source_x, $ring_x)}] [expr {$switch_w / 2.0 + $half_metal}]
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
