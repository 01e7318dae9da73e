# Tap decoder and line gate

source layout/cell.tcl
source layout/draw.tcl

# Column grid and channel rules in um
set column 0.50
set track_pitch 0.56
set track_width 0.26
set track_gap 0.25
set track_reach 0.15
set track_length 0.60
set pin_via 0.165
set poly_pad 0.30
set poly_contact_gap 0.22
set gate_via 0.47
set channel_margin 0.45
set gate_pad_reach 0.38
set via_pad_reach 0.145
set box_margin 0.70
set rail_box 0.30
set rail_reach 0.80

# Devices left to right, one list a row for each group
# A name ending in ~ puts its source first. Each group starts both rows at one column.
set groups {
    {{tap0_n tap1_n~ tap2_n} {tap0_p tap1_p~ tap2_p}}
    {{en0_n2 en0_n1 en0_n0} {en0_p2~ en0_p1 en0_p0~}}
    {{en1_n2 en1_n1} {en1_p2~ en1_p1}}
    {{en2_n2 en2_n1 en2_n0~} {en2_p2~ en2_p1 en2_p0}}
    {{en3_n} {en3_p}}
    {{en4_n2~ en4_n1 en4_n0} {en4_p2~ en4_p1~ en4_p0}}
    {{en5_n2~ en5_n1} {en5_p2 en5_p1}}
    {{en6_n2~ en6_n1 en6_n0~} {en6_p2 en6_p1 en6_p0}}
    {{run_n~ pick_sut_n1~ pick_sut_n2 pick_loop_n2~ pick_loop_n1} {run_p~ pick_sut_p1 pick_sut_p2}}
    {{} {pick_loop_p2~ pick_loop_p1~ hold_p}}
    {{sut_pass_n~ sut_n~ loop_n loop_pass_n} {}}
    {{drive_n~} {sut_pass_p~ sut_p~ loop_p loop_pass_p}}
    {{} {drive_p~}}
}

# Lay one row of devices onto the column grid
# Returns the next free column and a list of segments {first_column width length strips gates}.
proc place_row {entries start type} {
    set segments {}
    set current {}
    set next $start
    foreach entry $entries {
        set name [string trimright $entry ~]
        set device [device $name $type]
        lassign [list [dict get $device w] [dict get $device l] [dict get $device nf]] width length fingers
        set first [expr {[string index $entry end] eq "~" ? "s" : "d"}]
        set other [expr {$first eq "s" ? "d" : "s"}]
        set strips [list [dict get $device $first]]
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            lappend strips [dict get $device [expr {$finger % 2 ? $other : $first}]]
        }
        set gates [lrepeat $fingers [dict get $device g]]

        # Share the strip with the previous device, or break the diffusion
        if {[llength $current] && [lindex $current 1] == $width && [lindex $current 2] == $length
                && [lindex $current 3 end] eq [lindex $strips 0]} {
            lset current 3 [concat [lindex $current 3] [lrange $strips 1 end]]
            lset current 4 [concat [lindex $current 4] $gates]
        } else {
            if {[llength $current]} {
                lappend segments $current
                set next [expr {[lindex $current 0] + 2 * [llength [lindex $current 4]] + 2}]
            }
            set current [list $next $width $length $strips $gates]
        }
    }
    if {[llength $current]} {
        lappend segments $current
        set next [expr {[lindex $current 0] + 2 * [llength [lindex $current 4]] + 2}]
    }
    return [list $next $segments]
}

# Collect the pins of one row as {net column side kind}
proc row_pins {segments side rail} {
    set pins {}
    foreach segment $segments {
        lassign $segment first width length strips gates
        foreach net $strips index [lsearch -all $strips *] {
            if {$net ne $rail} {
                lappend pins [list $net [expr {$first + 2 * $index}] $side strip]
            }
        }
        foreach net $gates index [lsearch -all $gates *] {
            lappend pins [list $net [expr {$first + 2 * $index + 1}] $side gate]
        }
    }
    return $pins
}

# Give every routed net a channel track, lower tracks first
# A net whose pin meets another net's pin in one column from below must take a lower track.
proc assign_tracks {spans below} {
    global column track_gap track_reach track_length
    set tracks [dict create]
    set track 0
    while {[dict size $tracks] < [dict size $spans]} {
        set ready {}
        dict for {net span} $spans {
            if {[dict exists $tracks $net]} {
                continue
            }
            set blocked 0
            foreach lower [dict get $below $net] {
                if {![dict exists $tracks $lower] || [dict get $tracks $lower] == $track} {
                    set blocked 1
                }
            }
            if {!$blocked} {
                lappend ready [list $net {*}[track_extent $span]]
            }
        }
        set placed 0
        set edge -1e9
        foreach candidate [lsort -real -index 1 $ready] {
            lassign $candidate net left right
            if {$left - $edge >= $track_gap} {
                dict set tracks $net $track
                set edge $right
                incr placed
            }
        }
        if {!$placed} {
            error "the channel constraints form a loop among [join [lmap entry $ready {lindex $entry 0}] {, }]"
        }
        incr track
    }
    return [list $track $tracks]
}

# Extent of a net's Metal3 track in um
proc track_extent {span} {
    global column track_reach track_length
    lassign $span low high
    set left [expr {$low * $column - $track_reach}]
    set right [expr {$high * $column + $track_reach}]
    set short [expr {$track_length - ($right - $left)}]
    if {$short > 0} {
        set left [expr {$left - $short / 2.0}]
        set right [expr {$right + $short / 2.0}]
    }
    return [list $left $right]
}

# Draw the diffusion, gates, contacts and rail stubs of one segment
# Both rows face the channel at edge, side n hanging below it and side p standing above it, so that
# every signal pin sits on the channel and only the rail stubs grow with the device width.
proc draw_segment {segment side edge rail_y} {
    global column contact diffusion_enclosure strip_metal strip_overhang endcap poly_pad poly_contact_gap
    lassign $segment first width length strips gates
    set sign [expr {$side eq "n" ? 1 : -1}]
    set bottom [expr {$side eq "n" ? $edge - $width : $edge}]
    set upper [expr {$bottom + $width}]
    set end [expr {$contact / 2.0 + $diffusion_enclosure}]
    set left [expr {$first * $column - $end}]
    set right [expr {($first + 2 * [llength $gates]) * $column + $end}]
    rect [expr {$side eq "n" ? "ndiff" : "pdiff"}] $left $bottom $right $upper

    # Contact every strip and run rail strips out to the ring
    set cut [expr {$side eq "n" ? "ndc" : "pdc"}]
    set rail [expr {$side eq "n" ? "vss" : "vdd"}]
    foreach net $strips index [lsearch -all $strips *] {
        set x [expr {($first + 2 * $index) * $column}]
        rect $cut [expr {$x - $contact / 2.0}] [expr {$bottom + $diffusion_enclosure}] \
            [expr {$x + $contact / 2.0}] [expr {$upper - $diffusion_enclosure}]
        set low [expr {$bottom + $strip_overhang}]
        set high [expr {$upper - $strip_overhang}]
        if {$net eq $rail} {
            if {$side eq "n"} {
                set low $rail_y
            } else {
                set high $rail_y
            }
        }
        rect metal1 [expr {$x - $strip_metal / 2.0}] $low [expr {$x + $strip_metal / 2.0}] $high
    }

    # Run each gate out to its poly contact on the channel side
    set near [expr {$side eq "n" ? $upper : $bottom}]
    set far [expr {$side eq "n" ? $bottom : $upper}]
    set centre [expr {$near + $sign * $poly_contact_gap}]
    foreach net $gates index [lsearch -all $gates *] {
        set x [expr {($first + 2 * $index + 1) * $column}]
        set ends [lsort -real [list [expr {$far - $sign * $endcap}] $centre]]
        rect poly [expr {$x - $length / 2.0}] [lindex $ends 0] [expr {$x + $length / 2.0}] [lindex $ends 1]
        square poly $x $centre $poly_pad
        square pc $x $centre $contact
    }
    return [list $bottom $upper]
}

cell::generate tap_mux {
    # Check one gate length for the cell
    set lengths [lsort -unique [lmap {name device} [dict get $spec devices] {dict get $device l}]]
    if {[llength $lengths] != 1} {
        error "every device needs one gate length, the dict gives $lengths"
    }

    # Place both rows, every group starting both rows at one column
    set segments_n {}
    set segments_p {}
    set next 0
    set placed {}
    foreach group $groups {
        lassign $group entries_n entries_p
        lassign [place_row $entries_n $next sg13_lv_nmos] next_n more_n
        lassign [place_row $entries_p $next sg13_lv_pmos] next_p more_p
        lappend segments_n {*}$more_n
        lappend segments_p {*}$more_p
        set next [expr {max($next_n, $next_p)}]
        foreach entry [concat $entries_n $entries_p] {
            lappend placed [string trimright $entry ~]
        }
    }
    set missing [lmap name [dict keys [dict get $spec devices]] {
        if {$name in $placed} continue
        set name
    }]
    if {[llength $missing] || [llength $placed] != [llength [lsort -unique $placed]]} {
        error "the groups must place every device once, missing [join $missing {, }]"
    }
    set columns [expr {$next - 2}]
    puts "$cell: [llength $placed] devices on $columns columns"

    # Collect pins, route every net with two pins or a port
    set pins [concat [row_pins $segments_n n vss] [row_pins $segments_p p vdd]]
    set ports [dict get $spec ports]
    set counts [dict create]
    foreach pin $pins {
        dict incr counts [lindex $pin 0]
    }
    set spans [dict create]
    set routed {}
    foreach pin $pins {
        lassign $pin net where
        if {[dict get $counts $net] < 2 && $net ni $ports} {
            continue
        }
        lappend routed $pin
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $where)}] [expr {max($high, $where)}]]
        } else {
            dict set spans $net [list $where $where]
        }
    }

    # Order nets that meet in one column, the lower row's net below
    set below [dict create]
    dict for {net span} $spans {
        dict set below $net {}
    }
    set lower [dict create]
    foreach pin $routed {
        lassign $pin net where side
        if {$side eq "n"} {
            dict set lower $where $net
        }
    }
    foreach pin $routed {
        lassign $pin net where side
        if {$side eq "p" && [dict exists $lower $where] && [dict get $lower $where] ne $net} {
            dict lappend below $net [dict get $lower $where]
        }
    }
    lassign [assign_tracks $spans $below] track_count tracks
    puts "$cell: [dict size $spans] nets on $track_count tracks"

    # Set the heights, channel between the gate contacts of both rows
    set widths_n [lmap segment $segments_n {lindex $segment 1}]
    set widths_p [lmap segment $segments_p {lindex $segment 1}]
    set tallest_n [tcl::mathfunc::max {*}$widths_n]
    set tallest_p [tcl::mathfunc::max {*}$widths_p]
    set first_track [expr {$tallest_n + $gate_via + $channel_margin}]
    set last_track [expr {$first_track + ($track_count - 1) * $track_pitch}]
    set well_to_box [expr {$rings::spacing + $rings::width + $rings::well_overlap}]
    set lowest_p [expr {max($last_track + $channel_margin + $gate_via, \
        $tallest_n + 2 * $box_margin + $well_gap + $well_to_box)}]
    set top_p [expr {$lowest_p + $tallest_p}]

    # Draw the n-well ring around the PMOS row and the substrate ring around both
    set left [expr {-$box_margin}]
    set right [expr {$columns * $column + $box_margin}]
    set box_p [list $left [expr {$lowest_p - $box_margin}] $right [expr {$top_p + $rail_box}]]
    set well [rings::nwell {*}$box_p vdd]
    lassign $well well_llx well_lly well_urx well_ury
    set outer [rings::psub $well_llx [expr {-$rail_box}] $well_urx $well_ury vss]
    set rail_n [expr {-$rail_box - $rail_reach}]
    set rail_p [expr {$top_p + $rail_box + $rail_reach}]

    # Draw the rows
    set row_edges [dict create]
    foreach segment $segments_n {
        dict set row_edges n,[lindex $segment 0] [draw_segment $segment n $tallest_n $rail_n]
    }
    foreach segment $segments_p {
        dict set row_edges p,[lindex $segment 0] [draw_segment $segment p $lowest_p $rail_p]
    }
    puts "$cell: rows drawn, outer ring [join $outer { }] um"

    # Find each pin's via height
    set pin_y [dict create]
    foreach segments [list $segments_n $segments_p] side {n p} {
        foreach segment $segments {
            lassign $segment first width length strips gates
            lassign [dict get $row_edges $side,$first] bottom upper
            set last [expr {$first + 2 * [llength $gates]}]
            for {set where $first} {$where <= $last} {incr where} {
                if {($where - $first) % 2 == 0} {
                    set y [expr {$side eq "n" ? $upper - $pin_via : $bottom + $pin_via}]
                } else {
                    set y [expr {$side eq "n" ? $upper + $gate_via : $bottom - $gate_via}]
                }
                dict set pin_y $side,$where $y
            }
        }
    }

    # Route each pin up or down to its net's track
    foreach pin $routed {
        lassign $pin net where side kind
        set x [expr {$where * $column}]
        set y [dict get $pin_y $side,$where]
        set y_track [expr {$first_track + [dict get $tracks $net] * $track_pitch}]
        square via1 $x $y $via
        if {$kind eq "gate"} {
            set sign [expr {$side eq "n" ? 1 : -1}]
            set pad_from [expr {$y - $sign * $gate_pad_reach}]
            set pad_to [expr {$y + $sign * $via_pad_reach}]
            set ends [lsort -real [list $pad_from $pad_to]]
            rect metal1 [expr {$x - $strip_metal / 2.0}] [lindex $ends 0] [expr {$x + $strip_metal / 2.0}] [lindex $ends 1]
        }
        set ends [lsort -real [list $y $y_track]]
        rect metal2 [expr {$x - $track_width / 2.0}] [expr {[lindex $ends 0] - $track_reach}] \
            [expr {$x + $track_width / 2.0}] [expr {[lindex $ends 1] + $track_reach}]
        square via2 $x $y_track $via
    }

    # Draw the tracks
    dict for {net span} $spans {
        lassign [track_extent $span] track_left track_right
        set y_track [expr {$first_track + [dict get $tracks $net] * $track_pitch}]
        rect metal3 $track_left [expr {$y_track - $track_width / 2.0}] $track_right [expr {$y_track + $track_width / 2.0}]
    }

    # Label the signal ports on their tracks, in port order
    foreach net $ports {
        if {![dict exists $spans $net]} {
            continue
        }
        lassign [track_extent [dict get $spans $net]] track_left
        set y_track [expr {$first_track + [dict get $tracks $net] * $track_pitch}]
        rings::port $net metal3 $track_left [expr {$y_track - 0.1}] [expr {$track_left + 0.2}] [expr {$y_track + 0.1}]
    }

    # Label the supplies on the rings
    set middle [expr {($well_lly + $well_ury) / 2.0}]
    set well_ring_x [expr {$well_llx + $rings::well_overlap + $rings::width / 2.0}]
    rings::port vdd metal1 [expr {$well_ring_x - 0.2}] [expr {$middle - 0.2}] [expr {$well_ring_x + 0.2}] [expr {$middle + 0.2}]
    set substrate_ring_x [expr {[lindex $outer 0] + $rings::width / 2.0}]
    rings::port vss metal1 [expr {$substrate_ring_x - 0.2}] [expr {$middle - 0.2}] [expr {$substrate_ring_x + 0.2}] [expr {$middle + 0.2}]
}
