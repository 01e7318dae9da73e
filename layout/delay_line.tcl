# Delay line block

source layout/cell.tcl
source layout/draw.tcl

namespace eval block {
    # TopMetal1 strap width, also its spacing
    variable strap 1.64

    # Signal wires on Metal2 to Metal4
    variable wire 0.30
    variable pitch 0.70
    variable via 0.20

    # Clearance between a routing channel and the cells beside it
    variable margin 0.60
}

# Read the port labels and the paint of a built cell, in um
proc block::read_mag {name} {
    set file [open $name.mag]
    set scale 0.01
    set layer ""
    set ports [dict create]
    set paint [dict create]
    set last ""
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            set last ""
        } elseif {[lindex $line 0] eq "rect"} {
            dict lappend paint $layer [lmap value [lrange $line 1 4] {expr {$value * $scale}}]
        } elseif {[lindex $line 0] eq "rlabel"} {
            set last [list [lindex $line end] [lindex $line 1] \
                {*}[lmap value [lrange $line 2 5] {expr {$value * $scale}}]]
        } elseif {[lindex $line 0] eq "port" && $last ne ""} {
            dict lappend ports [lindex $last 0] [lrange $last 1 end]
            set last ""
        }
    }
    close $file
    if {[dict size $paint] == 0} {
        error "$name.mag holds no paint"
    }
    return [dict create ports $ports paint $paint]
}

# Bounding box of a cell's own paint
proc block::extent {data} {
    set x0 1e9
    set y0 1e9
    set x1 -1e9
    set y1 -1e9
    dict for {layer rects} [dict get $data paint] {
        if {$layer in {checkpaint labels}} {
            continue
        }
        foreach rect $rects {
            lassign $rect a b c d
            set x0 [expr {min($x0, $a)}]
            set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]
            set y1 [expr {max($y1, $d)}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

# Bounding box of one layer's paint
proc block::layer_extent {data layer} {
    if {![dict exists $data paint $layer]} {
        error "no $layer paint"
    }
    return [extent [dict create paint [dict create $layer [dict get $data paint $layer]]]]
}

# Map a child box through an orientation and an origin
proc block::map {box orient x y} {
    lassign $box a b c d
    switch -- $orient {
        "" { return [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]] }
        v { return [list [expr {$a + $x}] [expr {$y - $d}] [expr {$c + $x}] [expr {$y - $b}]] }
        h { return [list [expr {$x - $c}] [expr {$b + $y}] [expr {$x - $a}] [expr {$d + $y}]] }
        default { error "orientation $orient" }
    }
}

# Box of a child port after placement
proc block::port {data name orient x y} {
    if {![dict exists $data ports $name]} {
        error "no port $name"
    }
    lassign [lindex [dict get $data ports $name] 0] layer a b c d
    return [map [list $a $b $c $d] $orient $x $y]
}

# Centre of a box
proc block::centre {box} {
    lassign $box a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

# Place a subcell with its origin at a point
proc block::place {name id orient x y} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $name child 0 0 parent ${x}um ${y}um
    } else {
        getcell $name $orient child 0 0 parent ${x}um ${y}um
    }
    identify $id
    select clear
}

# Horizontal and vertical wires of one width
proc block::hwire {layer x0 x1 y {width 0.30}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}
proc block::vwire {layer x y0 y1 {width 0.30}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# Via between two adjacent metals, with its enclosing pads
proc block::via {x y lower} {
    variable via
    square via$lower $x $y $via
    square metal$lower $x $y 0.40
    square metal[expr {$lower + 1}] $x $y 0.40
}

# Vias from one metal up to another
proc block::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $x $y $level
    }
}

# Label a block port on a small box of metal
proc block::label {name layer x y} {
    square $layer $x $y 0.30
    rings::port $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

cell::generate delay_line {
    units microns

    # Read the dict
    set stage_cell [dict get $spec stages cell]
    set stage_count [dict get $spec stages count]
    set tap_cell [dict get $spec taps cell]
    set tap_pairs [dict get $spec taps pairs]
    set fine_cell [dict get $spec fine cell]
    set fine_pairs [dict get $spec fine pairs]
    set fine_spread [dict get $spec fine spread]
    set bias_cell [dict get $spec bias cell]
    set mux_cell [dict get $spec mux cell]
    set buffer_cell [dict get $spec buffers cell]

    # Read the built subcells
    foreach name [list $stage_cell $tap_cell $fine_cell $bias_cell $mux_cell $buffer_cell] {
        set data($name) [block::read_mag $name]
        set box($name) [block::extent $data($name)]
    }

    # Check that stages and unit pairs abut at one pitch
    lassign $box($tap_cell) tap_x0 tap_y0 tap_x1 tap_y1
    set pitch [expr {$tap_x1 - $tap_x0}]
    foreach name [list $stage_cell $fine_cell] {
        lassign $box($name) x0 y0 x1 y1
        if {abs(($x1 - $x0) - $pitch) > 0.001 || abs($x0 + $x1) > 0.001} {
            error "$name is [expr {$x1 - $x0}] um wide about [expr {($x0 + $x1) / 2.0}], the unit pitch is $pitch um about 0"
        }
    }
    set half_pitch [expr {$pitch / 2.0}]

    # Place the stages in one row
    lassign $box($stage_cell) stage_x0 stage_y0 stage_x1 stage_y1
    for {set i 1} {$i <= $stage_count} {incr i} {
        set stage_x($i) [expr {($i - 1) * $pitch}]
        block::place $stage_cell stage$i "" $stage_x($i) 0
    }
    set row_left [expr {$stage_x(1) + $stage_x0}]
    set row_right [expr {$stage_x($stage_count) + $stage_x1}]
    puts "$cell: $stage_count stages at $pitch um"

    # Find the stage load plate
    lassign [block::layer_extent $data($stage_cell) metal6] plate_x0 plate_y0 plate_x1 plate_y1

    # Give every node pair its column, between its two stages
    set pairs [lsort -unique [concat $tap_pairs $fine_pairs]]
    foreach pair $pairs {
        lassign $pair a b
        if {$b != $a + 1 || $a < 1 || $b >= $stage_count} {
            error "node pair $pair is not two adjacent inner nodes"
        }
        set column($pair) [expr {$stage_x($a) + $half_pitch}]
    }

    # Unit positions in the pair cells
    set a_x [lindex [block::centre [block::port $data($tap_cell) a "" 0 0]] 0]
    set b_x [lindex [block::centre [block::port $data($tap_cell) b "" 0 0]] 0]
    foreach name [list $fine_cell] {
        foreach unit {a b} reference [list $a_x $b_x] {
            if {abs([lindex [block::centre [block::port $data($name) $unit "" 0 0]] 0] - $reference) > 0.001} {
                error "$name: unit $unit is not at the x of $tap_cell's"
            }
        }
    }

    # Lay out the tap en channel above the stages
    set wire $block::wire
    set track_pitch $block::pitch
    set channel_bottom [expr {$stage_y1 + $block::margin}]
    set tap_count [llength $tap_pairs]
    for {set k 0} {$k <= $tap_count} {incr k} {
        set channel_y($k) [expr {$channel_bottom + $wire / 2.0 + $k * $track_pitch}]
    }
    set line_in_y $channel_y($tap_count)
    set array_bottom [expr {$line_in_y + $wire / 2.0 + $block::margin}]

    # Sort the fine pairs into rows, each row one pair a column
    set rows [list [list taps ""]]
    set partial {}
    foreach bit [lsort -integer -decreasing [dict keys $fine_spread]] {
        set chunk {}
        set index 0
        foreach slot [dict get $fine_spread $bit] {
            if {$slot in [lmap entry $chunk {lindex $entry 0}]} {
                lappend rows [list bit$bit $chunk]
                set chunk {}
            }
            lappend chunk [list $slot fine${bit}_$index fine$bit]
            incr index
        }
        if {[llength $chunk] == [llength $fine_pairs]} {
            lappend rows [list bit$bit $chunk]
        } else {
            lappend partial {*}$chunk
        }
    }
    if {[llength $partial]} {
        set slots [lmap entry $partial {lindex $entry 0}]
        if {[llength [lsort -unique $slots]] != [llength $slots]} {
            error "the low fine bits share a column: $slots"
        }
        lappend rows [list mixed $partial]
    }

    # Place the rows upward, each row on the one below
    set y $array_bottom
    set fine_lines [dict create]
    set mixed_stubs {}
    set tap_stubs {}
    foreach row $rows {
        lassign $row kind entries
        set name [expr {$kind eq "taps" ? $tap_cell : $fine_cell}]
        lassign $box($name) x0 y0 x1 y1
        set orient [expr {$kind eq "mixed" ? "v" : ""}]
        set origin_y [expr {$orient eq "v" ? $y + $y1 : $y - $y0}]
        if {$kind eq "taps"} {
            set entries {}
            set k 0
            foreach pair $tap_pairs {
                lappend entries [list $pair tap$k en$k]
                incr k
            }
        } else {
            set entries [lmap entry $entries {
                lassign $entry slot id net
                list [lindex $fine_pairs $slot] $id $net
            }]
        }
        foreach entry $entries {
            lassign $entry pair id net
            set x $column($pair)
            block::place $name $id $orient $x $origin_y
            set en [block::port $data($name) en $orient $x $origin_y]
            lassign [block::centre $en] en_x en_y
            lappend top_of($pair) [expr {$y + $y1 - $y0}]
            switch -- $kind {
                taps { lappend tap_stubs [list $en_x [lindex $en 3] [string range $net 2 end]] }
                mixed { lappend mixed_stubs [list $en_x [lindex $en 1] $net] }
                default { dict lappend fine_lines $net [list $en_x $en_y] }
            }
        }
        set y [expr {$y + $y1 - $y0}]
    }
    set array_top $y
    set columns [lsort -real [lmap pair $pairs {set column($pair)}]]
    set array_left [expr {[lindex $columns 0] - $half_pitch}]
    set array_right [expr {[lindex $columns end] + $half_pitch}]
    puts "$cell: [llength $rows] rows of unit pairs from $array_bottom to $array_top um"

    # Join each node's straps through its load plate
    set strap $block::strap
    set half_strap [expr {$strap / 2.0}]
    foreach pair $pairs {
        lassign $pair a b
        set top [expr {[lindex [lsort -real $top_of($pair)] end] - 0.3}]
        foreach node [list $a $b] x [list [expr {$column($pair) + $a_x}] [expr {$column($pair) + $b_x}]] {
            rect metal6 [expr {$x - $half_strap}] $plate_y0 [expr {$x + $half_strap}] $top
            lappend straps($node) $x
        }
    }
    foreach node [array names straps] {
        set xs [lsort -real [concat $straps($node) [expr {$stage_x($node) + $plate_x0 + $half_strap}] \
            [expr {$stage_x($node) + $plate_x1 - $half_strap}]]]
        rect metal6 [expr {[lindex $xs 0] - $half_strap}] $plate_y0 [expr {[lindex $xs end] + $half_strap}] $plate_y1
    }

    # Drop each tap pair's en to its channel track
    foreach stub $tap_stubs {
        lassign $stub x bottom k
        block::vwire metal2 $x $channel_y($k) [expr {$bottom + 0.2}] $wire
        square via2 $x $channel_y($k) $block::via
        set reach($k) $x
    }

    # Run the full fine rows to their bit lines at the left of the array
    set bits [lsort -decreasing [dict keys $fine_lines]]
    set spine_x [expr {$array_left - 1.0}]
    set spines [dict create]
    foreach net $bits {
        set points [dict get $fine_lines $net]
        set ys [lsort -real -unique [lmap point $points {lindex $point 1}]]
        foreach row_y $ys {
            set xs [lsort -real [lmap point $points {if {[lindex $point 1] == $row_y} {lindex $point 0} else continue}]]
            block::hwire metal3 $spine_x [lindex $xs end] $row_y $wire
            foreach x $xs {
                square via2 $x $row_y $block::via
            }
            block::via $spine_x $row_y 3
        }
        dict set spines $net [list $spine_x [lindex $ys 0]]
        set spine_x [expr {$spine_x - $track_pitch}]
    }

    # Run the low bits on tracks above the mixed row
    set low_nets [lsort -unique [lmap stub $mixed_stubs {lindex $stub 2}]]
    set track_y [expr {$array_top + $block::margin + $wire / 2.0}]
    set label_y [expr {$track_y + [llength $low_nets] * $track_pitch + 0.5}]
    foreach net $low_nets {
        set xs {}
        foreach stub $mixed_stubs {
            lassign $stub x top stub_net
            if {$stub_net ne $net} {
                continue
            }
            block::vwire metal2 $x [expr {$top - 0.2}] $track_y $wire
            square via2 $x $track_y $block::via
            lappend xs $x
        }
        set xs [lsort -real $xs]
        block::hwire metal3 $spine_x [lindex $xs end] $track_y $wire
        block::label $net metal3 $spine_x $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }

    # Carry the full-row bits up to the labels
    dict for {net spine} $spines {
        lassign $spine x bottom
        block::vwire metal4 $x $bottom $label_y $wire
        block::label $net metal4 $x $label_y
    }
    puts "$cell: fine bits [join $bits { }] [join $low_nets { }] wired"

    # Tie the array's rings down to the stages' top substrate ring
    foreach pair $pairs {
        foreach x [list [expr {$column($pair) - $half_pitch}] [expr {$column($pair) + $half_pitch}]] {
            set ties($x) 1
        }
    }
    foreach x [array names ties] {
        block::vwire metal1 $x [expr {$stage_y1 - 0.3}] [expr {$array_bottom + 0.3}] 0.4
    }

    # Place the tap mux right of the array, its ring on the last column
    lassign $box($mux_cell) mux_x0 mux_y0 mux_x1 mux_y1
    set mux_x [expr {$array_right - $mux_x0}]
    set mux_y [expr {$array_bottom - $mux_y0}]
    if {$mux_x + $mux_x1 > $row_right} {
        error "$mux_cell does not fit above the stages right of the array"
    }
    block::place $mux_cell mux "" $mux_x $mux_y
    set mux_top [expr {$mux_y + $mux_y1}]
    foreach x [list [expr {$mux_x + $mux_x0 + 0.3}] [expr {$mux_x + $mux_x1 - 0.3}]] {
        block::vwire metal1 $x [expr {$stage_y1 - 0.3}] [expr {$array_bottom + 0.3}] 0.4
    }

    # Bring each mux pin out of the cell on Metal4
    proc pin {name} {
        upvar data data mux_cell mux_cell mux_x mux_x mux_y mux_y
        set box [block::port $data($mux_cell) $name "" $mux_x $mux_y]
        set x [expr {[lindex $box 0] + 0.2}]
        set y [lindex [block::centre $box] 1]
        block::via $x $y 3
        return [list $x $y]
    }

    # Drop the enables to their channel tracks
    for {set k 0} {$k < $tap_count} {incr k} {
        lassign [pin en$k] x y
        block::vwire metal4 $x $y $channel_y($k) $wire
        block::via $x $channel_y($k) 3
        block::hwire metal3 $reach($k) $x $channel_y($k) $wire
    }

    # Carry line_in along the top track to the first stage
    lassign [block::centre [block::port $data($stage_cell) in "" $stage_x(1) 0]] in_x in_y
    set line_in_x [expr {$row_left - 1.0}]
    lassign [pin line_in] x y
    block::vwire metal4 $x $y $line_in_y $wire
    block::via $x $line_in_y 3
    block::hwire metal3 $line_in_x $x $line_in_y $wire
    block::via $line_in_x $line_in_y 3
    block::vwire metal4 $line_in_x $line_in_y $in_y $wire
    block::stack $line_in_x $in_y 2 4
    block::hwire metal2 $line_in_x [expr {$row_left + 0.3}] $in_y $wire

    # Lift the control inputs above the mux and label them
    set input_y [expr {$mux_top + 1.0}]
    foreach name {tap0 tap1 tap2 run cal sut} {
        lassign [pin $name] x y
        block::vwire metal4 $x $y $input_y $wire
        block::label $name metal4 $x $input_y
    }

    # Place the two buffers right of the last stage, in line with its output
    lassign $box($buffer_cell) buffer_x0 buffer_y0 buffer_x1 buffer_y1
    lassign [block::centre [block::port $data($stage_cell) out "" $stage_x($stage_count) 0]] out_x out_y
    set in_box [block::port $data($buffer_cell) in_a "" 0 0]
    set buffer_y [expr {$out_y - [lindex [block::centre $in_box] 1]}]
    set buffer_gap 3.0
    set clock_x [expr {$row_right + 1.0 - $buffer_x0}]
    set output_x [expr {$clock_x + $buffer_x1 + $buffer_gap - $buffer_x0}]
    block::place $buffer_cell clock_buffer "" $clock_x $buffer_y
    block::place $buffer_cell output_buffer "" $output_x $buffer_y
    set gap_x [expr {$clock_x + $buffer_x1 + $buffer_gap / 2.0}]

    # Buffer pins in the cell, with the inner input risers of the ABBA row
    set out_a_x [lindex [block::centre [block::port $data($buffer_cell) out_a "" 0 0]] 0]
    set out_b_x [lindex [block::centre [block::port $data($buffer_cell) out_b "" 0 0]] 0]
    set in_b_box [block::port $data($buffer_cell) in_b "" 0 0]
    set in_a_box [block::port $data($buffer_cell) in_a "" 0 0]
    set inner_b_x -1.275

    # Join the tap node to both inputs of the clock buffer
    block::hwire metal2 [expr {$row_right - 0.3}] [expr {$clock_x + [lindex $in_b_box 2] - 0.15}] $out_y $wire

    # Carry clock_b into the output buffer's side a
    set clock_b_y $out_y
    block::hwire metal3 [expr {$clock_x + $out_a_x}] [expr {$gap_x + 0.9}] $clock_b_y $wire
    block::via [expr {$gap_x + 0.9}] $clock_b_y 2
    block::hwire metal2 [expr {$gap_x + 0.9}] [expr {$output_x + [lindex $in_a_box 2] - 0.15}] $clock_b_y $wire

    # Carry the loop to the output buffer's side b and to the mux
    set loop_low [expr {$buffer_y + 6.5}]
    set loop_x [expr {$clock_x + $out_b_x}]
    block::via $loop_x $loop_low 3
    set inner_x [expr {$output_x + $inner_b_x}]
    set inner_y [expr {$buffer_y + 3.5}]
    block::hwire metal4 $loop_x $inner_x $loop_low $wire
    block::vwire metal4 $inner_x $loop_low $inner_y $wire
    square via2 $inner_x $inner_y $block::via
    block::via $inner_x $inner_y 3
    set loop_high [expr {$mux_top + 2.0}]
    block::vwire metal4 $loop_x $loop_low $loop_high $wire
    lassign [pin loop] x y
    block::vwire metal4 $x $y $loop_high $wire
    block::hwire metal4 $x $loop_x $loop_high $wire

    # Bring line out to the right and osc down through the gap
    set line_x [expr {$output_x + $buffer_x1 + 1.0}]
    block::hwire metal3 [expr {$output_x + $out_a_x}] $line_x $clock_b_y $wire
    block::label line metal3 $line_x $clock_b_y
    set osc_y [expr {$buffer_y + 2.0}]
    block::hwire metal3 [expr {$output_x + $out_b_x}] $gap_x $osc_y $wire
    block::via $gap_x $osc_y 3
    set osc_low [expr {$stage_y0 - 2.0}]
    block::vwire metal4 $gap_x $osc_y $osc_low $wire
    block::label osc metal4 $gap_x $osc_low

    # Tie the buffers' substrate rings to the stages and to each other
    set ring $rings::width
    rect metal1 [expr {$row_right - 0.3}] [expr {$stage_y1 - $ring}] [expr {$clock_x + $buffer_x0 + 0.3}] $stage_y1
    set tie_y [expr {$buffer_y + $buffer_y1 - 0.9}]
    rect metal1 [expr {$clock_x + $buffer_x1 - 0.3}] [expr {$tie_y - 0.3}] [expr {$output_x + $buffer_x0 + 0.3}] [expr {$tie_y + 0.3}]

    # Feed the buffers' and the mux's n-well rings from the stages' bottom ring
    set well_x [expr {$buffer_x1 - 1.74}]
    set feed_x [expr {$gap_x - 0.9}]
    set feed_y [expr {$buffer_y + 7.0}]
    rect metal1 [expr {$row_right - 0.3}] [expr {$stage_y0 + 0.31}] [expr {$feed_x + 0.3}] [expr {$stage_y0 + 0.93}]
    block::via $feed_x [expr {$stage_y0 + 0.62}] 1
    block::vwire metal2 $feed_x [expr {$stage_y0 + 0.62}] $feed_y $wire
    block::hwire metal2 [expr {$clock_x + $well_x}] [expr {$output_x - $well_x}] $feed_y $wire
    block::via [expr {$clock_x + $well_x}] $feed_y 1
    block::via [expr {$output_x - $well_x}] $feed_y 1
    set mux_well_x [expr {$mux_x + 53.51}]
    set mux_well_y [expr {$mux_y + 20.0}]
    block::via $mux_well_x $mux_well_y 1
    block::hwire metal2 $mux_well_x [expr {$clock_x + $well_x}] $mux_well_y $wire
    block::vwire metal2 [expr {$clock_x + $well_x}] $mux_well_y $feed_y $wire

    # Place the bias block left of the stages
    lassign $box($bias_cell) bias_x0 bias_y0 bias_x1 bias_y1
    set bias_x [expr {$row_left - 6.0 - $bias_x1}]
    block::place $bias_cell bias "" $bias_x 0
    set vbp_x [expr {$row_left - 5.0}]
    set vbn_x [expr {$row_left - 4.0}]
    set vss_x [expr {$row_left - 3.0}]
    set vdd_x [expr {$row_left - 2.0}]
    set runner_y 15.46
    set vbp_low 13.60
    lassign [block::centre [block::port $data($stage_cell) vbn "" $stage_x(1) 0]] - vbn_y
    lassign [block::centre [block::port $data($stage_cell) vbp "" $stage_x(1) 0]] - vbp_y

    # Carry vbn and vbp out of the bias block to the stage rails
    block::hwire metal3 [expr {$bias_x + 63.0}] $vbn_x $runner_y $wire
    block::via $vbn_x $runner_y 3
    block::vwire metal4 $vbn_x $runner_y $vbn_y $wire
    block::via $vbn_x $vbn_y 3
    block::hwire metal3 $vbn_x [expr {$row_left + 0.3}] $vbn_y $wire
    block::via [expr {$bias_x + 44.0}] $runner_y 3
    block::vwire metal4 [expr {$bias_x + 44.0}] $runner_y $vbp_low $wire
    block::hwire metal4 [expr {$bias_x + 44.0}] $vbp_x $vbp_low $wire
    block::vwire metal4 $vbp_x $vbp_low $vbp_y $wire
    block::via $vbp_x $vbp_y 3
    block::hwire metal3 $vbp_x [expr {$row_left + 0.3}] $vbp_y $wire

    # Tie the bias block's rings to the stages' inner rings
    set stage_vss_y 20.33
    set stage_vdd_y 18.90
    block::hwire metal1 $vss_x [expr {$row_left + 0.3}] $stage_vss_y 0.4
    block::vwire metal1 $vss_x $stage_vss_y 5.0 0.4
    block::hwire metal1 [expr {$bias_x + 53.0}] $vss_x 5.0 0.4
    block::via [expr {$row_left + 0.3}] $stage_vdd_y 1
    block::hwire metal2 $vdd_x [expr {$row_left + 0.3}] $stage_vdd_y $wire
    block::vwire metal2 $vdd_x $stage_vdd_y 10.0 $wire
    block::hwire metal2 [expr {$bias_x + 51.41}] $vdd_x 10.0 $wire
    block::via [expr {$bias_x + 51.41}] 10.0 1

    # Extend the trim inputs below the bias block and label them
    set trim_bits [dict get $spec trim bits]
    for {set bit 0} {$bit < $trim_bits} {incr bit} {
        lassign [block::port $data($bias_cell) trim$bit "" $bias_x 0] x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        block::vwire metal4 $x [expr {$y0 + 0.15}] [expr {$y0 - 1.0}] $wire
        block::label trim$bit metal4 $x [expr {$y0 - 1.0}]
    }

    # Label the supplies on the first stage's rings
    block::label vdd metal1 [expr {$row_left + 0.3}] [expr {$stage_y0 + 0.62}]
    block::label vss metal1 [expr {$row_left + 0.3}] [expr {$stage_y1 - 0.31}]
    puts "$cell: mux, buffers and bias wired"
}
