# Guard-ring check cases

# Contact pitch along a dotted ring, cut size plus Cnt.b spacing
set pitch 0.34
set cut 0.16

# Draw a two-finger MOS row with its lower left corner at a point
proc device_row {kind x y} {
    global endcap
    set width 1.0
    set layout [row_layout {s d s} {0.13 0.13}]
    lassign [shift $layout $x] centres spans
    set right [expr {$x + [lindex $layout 2]}]
    if {$kind eq "nmos"} {
        mos_row ndiff ndc $x $right $y $width $centres $spans
    } else {
        mos_row pdiff pdc $x $right $y $width $centres $spans
    }
    return [list $x [expr {$y - $endcap}] $right [expr {$y + $width + $endcap}]]
}

# Place contacts evenly from one point to another, at least one pitch apart
proc contact_run {x0 y0 x1 y1} {
    global pitch cut
    set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
    set steps [expr {max(1, int(floor($length / $pitch + 1e-9)))}]
    for {set k 0} {$k <= $steps} {incr k} {
        square psc [expr {$x0 + ($x1 - $x0) * $k / $steps}] [expr {$y0 + ($y1 - $y0) * $k / $steps}] $cut
    }
}

# Draw a p+ ring of single contacts around a box, with one gap in its left side
# The left side holds contacts one pitch apart from each corner and the gap
# between them, so the gap is exact. The side grows to fit the box.
proc dotted_ring {box gap} {
    global pitch cut
    set half [expr {$rings::width / 2.0}]
    lassign [rings::grow $box [expr {$rings::spacing + $half}]] x0 y0 x1 y1
    set steps [expr {int(ceil(($y1 - $y0 - $gap - $cut) / (2 * $pitch)))}]
    set y1 [rings::snap [expr {$y0 + 2 * $steps * $pitch + $gap + $cut}]]
    set centre [list $x0 $y0 $x1 $y1]

    # Paint diffusion and Metal1
    set inner [rings::grow $centre -$half]
    set outer [rings::grow $centre $half]
    rings::frame psd $inner $outer
    rings::frame metal1 $inner $outer

    # Paint the contacts of the bottom, right and top sides
    contact_run $x0 $y0 $x1 $y0
    contact_run $x1 $y0 $x1 $y1
    contact_run $x0 $y1 $x1 $y1

    # Paint the left side, the gap in its middle
    set middle [expr {$y0 + $steps * $pitch}]
    contact_run $x0 $y0 $x0 $middle
    contact_run $x0 [expr {$middle + $gap + $cut}] $x0 $y1
    return $outer
}

# Open an empty cell
proc open_cell {name} {
    puts "cases: drawing $name"
    load $name -silent
}

# Write a cell
proc save_cell {name} {
    select top cell
    save $name
}

# Write a copy of a .mag file with its lines changed
proc rewrite {from to change} {
    set channel [open $from.mag r]
    set lines [split [read $channel] \n]
    close $channel
    set lines [apply [list lines $change] $lines]
    set channel [open $to.mag w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    puts "cases: wrote $to.mag from $from.mag"
}

if {[catch {
    # Read the project's rules
    source spec/primitives.tcl
    source layout/rings.tcl
    source layout/draw.tcl

    # Work in the output folder, since a path given to save becomes the cell name
    set folder [lindex $argv end]
    if {![string match *.tcl $folder]} {
        file mkdir $folder
        cd $folder
    } else {
        error "usage: magic ... tests/cases/ringcheck/cells.tcl FOLDER"
    }
    drc off

    # Draw an NMOS in its substrate ring
    open_cell nmos_ringed
    rings::psub {*}[device_row nmos 0 0] vss
    save_cell nmos_ringed

    # Draw a PMOS in its n-well ring
    open_cell pmos_ringed
    rings::nwell {*}[device_row pmos 0 0] vdd
    save_cell pmos_ringed

    # Draw an NMOS with no ring
    open_cell ring_missing
    device_row nmos 0 0
    save_cell ring_missing

    # Draw a PMOS in its well with only a substrate ring around it
    open_cell pmos_p_ring
    set well [rings::grow [device_row pmos 0 0] 0.5]
    rings::fill nwell {*}$well
    rings::psub {*}$well vss
    save_cell pmos_p_ring

    # Cut the top side of a substrate ring, diffusion, contacts and metal
    open_cell ring_broken
    set outer [rings::psub {*}[device_row nmos 0 0] vss]
    rings::area 0.3 [expr {[lindex $outer 3] - 1.0}] 0.5 [expr {[lindex $outer 3] + 0.1}]
    erase
    save_cell ring_broken

    # Draw dotted rings with gaps around the largest the check allows
    foreach {name gap} {gap_narrow 0.49 gap_limit 0.50 gap_wide 0.51} {
        open_cell $name
        dotted_ring [device_row nmos 0 0] $gap
        save_cell $name
    }

    # Draw an NMOS in a subcell, once with a ring in the parent and once without
    open_cell sub_device
    device_row nmos 0 0
    save_cell sub_device
    foreach {name ring} {sub_ringed 1 sub_unguarded 0} {
        open_cell $name
        rings::area 0 0 0 0
        getcell sub_device

        # Magic leaves the box on the placed instance
        set placed [box values]
        if {$ring} {
            rings::psub {*}$placed vss
        }
        save_cell $name
    }

    # Write files that Magic cannot read as drawn
    rewrite nmos_ringed cut_off {
        lrange $lines 0 [expr {[llength $lines] / 2}]
    }
    rewrite nmos_ringed garbled {
        set index [lsearch -regexp $lines {^rect }]
        lset lines $index [join [lrange [lindex $lines $index] 0 end-1] " "]
        return $lines
    }
    rewrite sub_unguarded orphan {
        set index [lsearch -regexp $lines {^use sub_device}]
        lset lines $index [string map {sub_device no_such_subcell} [lindex $lines $index]]
        return $lines
    }
    rewrite nmos_ringed other_kit {
        set index [lsearch -regexp $lines {^tech }]
        lset lines $index "tech nokit"
        return $lines
    }
} message]} {
    puts "cases: $message\n$::errorInfo"
    exit 1
}
exit 0
