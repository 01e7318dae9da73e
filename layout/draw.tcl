# Drawing engine

# Device rules in um
set contact 0.16
set contact_to_gate 0.11
set diffusion_enclosure 0.07
set inner_strip [expr {2 * $contact_to_gate + $contact}]
set end_strip [expr {$diffusion_enclosure + $contact + $contact_to_gate}]
set endcap 0.18
set bar_gap 0.18
set bar_height 0.30

# Wiring rules in um
set strip_metal 0.26
set strip_overhang 0.02
set via 0.20
set track 0.38
set track_inset 0.30
set wire 0.30
set pad 0.50
set well_gap 0.10

# Paint a rectangle
proc rect {layer llx lly urx ury} {
    rings::fill $layer $llx $lly $urx $ury
}

# Paint a square centred on a point
proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Read a device and check its type
proc device {name type} {
    global spec
    set device [dict get $spec devices $name]
    if {[dict get $device type] ne $type} {
        error "$name: expected $type, the dict gives [dict get $device type]"
    }
    return $device
}

# List the strips of one half row, from the shared strip outward
proc half_strips {shared other fingers} {
    set strips {}
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend strips [expr {$i % 2 ? $other : $shared}]
    }
    return $strips
}

# Place strips and gates along a row whose left edge is at zero
proc row_layout {strips lengths} {
    global inner_strip end_strip contact diffusion_enclosure
    set last [expr {[llength $strips] - 1}]
    set x 0.0
    set centres {}
    set spans {}
    for {set i 0} {$i <= $last} {incr i} {
        set right [expr {$x + (($i == 0 || $i == $last) ? $end_strip : $inner_strip)}]

        # Keep the contact column 0.11 um from its gates
        if {$i == 0} {
            lappend centres [expr {$x + $diffusion_enclosure + $contact / 2.0}]
        } elseif {$i == $last} {
            lappend centres [expr {$right - $diffusion_enclosure - $contact / 2.0}]
        } else {
            lappend centres [expr {($x + $right) / 2.0}]
        }
        set x $right

        if {$i < $last} {
            set length [lindex $lengths $i]
            lappend spans [list $x [expr {$x + $length}]]
            set x [expr {$x + $length}]
        }
    }
    return [list $centres $spans $x]
}

# Shift a row layout sideways
proc shift {layout offset} {
    lassign $layout centres spans width
    set moved_centres {}
    foreach centre $centres { lappend moved_centres [expr {$centre + $offset}] }
    set moved_spans {}
    foreach span $spans {
        lappend moved_spans [list [expr {[lindex $span 0] + $offset}] [expr {[lindex $span 1] + $offset}]]
    }
    return [list $moved_centres $moved_spans]
}

# Draw a contacted MOS row
proc mos_row {diffusion contact_type left right bottom width centres spans} {
    global contact diffusion_enclosure strip_metal strip_overhang endcap
    set top [expr {$bottom + $width}]
    rect $diffusion $left $bottom $right $top
    foreach span $spans {
        rect poly [lindex $span 0] [expr {$bottom - $endcap}] [lindex $span 1] [expr {$top + $endcap}]
    }
    foreach centre $centres {
        rect $contact_type [expr {$centre - $contact / 2.0}] [expr {$bottom + $diffusion_enclosure}] \
            [expr {$centre + $contact / 2.0}] [expr {$top - $diffusion_enclosure}]
        rect metal1 [expr {$centre - $strip_metal / 2.0}] [expr {$bottom + $strip_overhang}] \
            [expr {$centre + $strip_metal / 2.0}] [expr {$top - $strip_overhang}]
    }
}

# Carry a group of gates to a bar
proc gate_stubs {spans first last from to} {
    for {set i $first} {$i <= $last} {incr i} {
        rect poly [lindex $spans $i 0] $from [lindex $spans $i 1] $to
    }
}

# Join a group of gates with a contacted poly bar
proc gate_bar {spans first last bottom contacts} {
    global bar_height contact
    set left [lindex $spans $first 0]
    set right [lindex $spans $last 1]
    set top [expr {$bottom + $bar_height}]
    rect poly $left $bottom $right $top
    rect metal1 $left $bottom $right $top
    foreach x $contacts {
        square pc $x [expr {($bottom + $top) / 2.0}] $contact
    }
    return [list $left $right]
}

# Centres of a group of gates
proc gate_centres {spans first last} {
    set centres {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend centres [expr {([lindex $spans $i 0] + [lindex $spans $i 1]) / 2.0}]
    }
    return $centres
}

# Run a Metal2 track and drop vias on the strips of its net
proc track_net {centres strips net y left right} {
    global track via
    rect metal2 $left [expr {$y - $track / 2.0}] $right [expr {$y + $track / 2.0}]
    foreach centre $centres strip $strips {
        if {$strip eq $net} {
            square via1 $centre $y $via
        }
    }
}

# Span of the strips of one net, widened to hold their vias
proc net_span {centres strips net} {
    global wire
    set indices [lsearch -all -exact $strips $net]
    return [list [expr {[lindex $centres [lindex $indices 0]] - $wire / 2.0}] \
        [expr {[lindex $centres [lindex $indices end]] + $wire / 2.0}]]
}

# Stack vias between two metal levels with landing pads
proc via_stack {x y from to} {
    global via pad
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y $via
        if {$level > $from} {
            square metal$level $x $y $pad
        }
    }
}
