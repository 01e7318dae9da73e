# Guard-ring check

namespace eval ringcheck {
    # Largest gap in um between two contact cuts along a ring. Magic cuts a
    # rings.tcl contact strip into 0.16 um cuts at 0.18 um spacing (Cnt.a,
    # Cnt.b), a 0.34 um pitch. It centres one cut in each 0.48 um corner square
    # of the frame, 0.16 um from its edge, and starts the cuts of a side on
    # their own 0.34 um grid, so a drawn ring leaves up to 0.16 + 0.34 um
    # between cuts at a corner. One cut missing from a side leaves 0.52 um.
    variable largest_gap 0.50

    # Margin in um around the cell, so the flood starts outside everything
    variable margin 1.0

    # Layer bits on the grid
    variable bits {DIFF 1 PSD 2 NWELL 4 POLY 8 NEAR_P 16 NEAR_N 32}

    # Flattened copies made so far
    variable flats 0
}

# Read the command line after the script's own name
proc ringcheck::arguments {argv} {
    set start [lsearch -glob $argv *ringcheck.tcl]
    if {$start < 0} {
        error "usage: magic ... layout/ringcheck.tcl ?-mag DIR? ?-spec FILE? CELL ..."
    }
    set options [dict create mag build/mag spec spec/primitives.tcl work build/ringcheck cells {}]
    set words [lrange $argv [expr {$start + 1}] end]
    while {[llength $words]} {
        set words [lassign $words word]
        switch -glob -- $word {
            -mag - -spec - -work {
                if {![llength $words]} {
                    error "$word needs a value"
                }
                set words [lassign $words value]
                dict set options [string range $word 1 end] $value
            }
            -* {
                error "unknown option $word"
            }
            default {
                dict lappend options cells $word
            }
        }
    }
    if {![llength [dict get $options cells]]} {
        error "no cell given"
    }
    return $options
}

# Read the MOS types that each spec dict names
proc ringcheck::expected {path} {
    if {![file readable $path]} {
        error "cannot read the spec dicts $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Source the dicts in a child interpreter, away from Magic's own commands
    set child [interp create]
    try {
        $child eval $text
        set primitives [$child eval {set primitives}]
    } finally {
        interp delete $child
    }

    set kinds [dict create]
    dict for {cell spec} $primitives {
        set nmos [string match *sg13_lv_nmos* $spec]
        set pmos [string match *sg13_lv_pmos* $spec]
        dict set kinds $cell [dict create NMOS $nmos PMOS $pmos]
    }
    return $kinds
}

# Check a .mag file and the files of its subcells
proc ringcheck::check_mag {folder cell {seen {}}} {
    set path [file join $folder $cell.mag]
    if {![file exists $path]} {
        error "no file $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot open $path: $channel"
    }
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    # Check the header, the technology and the end line
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path: the first line is not 'magic'"
    }
    set tech [lsearch -inline -regexp $lines {^tech\s}]
    if {[lindex $tech 1] ne [tech name]} {
        error "$path: technology '[lindex $tech 1]', expected '[tech name]'"
    }
    if {[string trim [lindex $lines end]] ne "<< end >>"} {
        error "$path: no '<< end >>' line, the file may be cut off"
    }

    # Check every rectangle and every subcell
    lappend seen $cell
    set number 0
    foreach line $lines {
        incr number
        if {[string match rect* $line]
                && ![regexp {^rect\s+-?\d+\s+-?\d+\s+-?\d+\s+-?\d+\s*$} $line]} {
            error "$path:$number: cannot read '$line'"
        }
        if {[regexp {^use\s+(\S+)} $line -> child] && $child ni $seen} {
            set seen [check_mag $folder $child $seen]
        }
    }
    return $seen
}

# Flatten a cell and return its CIF boxes
proc ringcheck::cif_boxes {folder work cell} {
    variable flats
    set here [pwd]
    set flat ringcheck_flat_[incr flats]
    set stem [file join [file normalize $work] $cell.[pid]]
    file mkdir $work
    try {
        cd $folder
        load $cell -silent
        flatten $flat
        load $flat -silent
        cif ostyle gdsii
        cif write $stem
    } finally {
        cd $here
    }

    # Magic adds the .cif extension itself
    set path $stem.cif
    if {![file readable $path]} {
        error "Magic wrote no CIF for $cell"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    file delete $path
    return [read_cif $text]
}

# Parse CIF text into boxes in half CIF units, with their scale in um
proc ringcheck::read_cif {text} {
    set wanted {NWELL DIFF PSD POLY CONT}
    set boxes [dict create]
    foreach layer $wanted {
        dict set boxes $layer {}
    }
    set scale {}
    set layer {}
    set defining 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [string trimright [string trim $line] {;}]]
        if {$line eq "" || [string match (* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            DS {
                if {$scale ne ""} {
                    error "CIF line $number: a second cell is left after flattening"
                }
                lassign $words - - numerator denominator
                set scale [expr {double($numerator) / $denominator / 200.0}]
                set defining 1
            }
            DF {
                set defining 0
            }
            L {
                set layer [lindex $words 1]
            }
            B {
                if {![regexp {^B\s+(\d+)\s+(\d+)\s+(-?\d+)\s+(-?\d+)$} $line -> width height x y]} {
                    error "CIF line $number: cannot read '$line'"
                }
                if {$layer in $wanted} {
                    dict lappend boxes $layer [list [expr {2 * $x - $width}] [expr {2 * $y - $height}] \
                        [expr {2 * $x + $width}] [expr {2 * $y + $height}]]
                }
            }
            P - W - R {
                if {$layer in $wanted} {
                    error "CIF line $number: a non-rectangular shape on $layer is not read"
                }
            }
            9 - 94 - 95 - E - End {
            }
            C {
                # Only the call of the flat cell itself may stand outside its definition
                if {$defining} {
                    error "CIF line $number: a subcell call is left after flattening"
                }
            }
            default {
                error "CIF line $number: cannot read '$line'"
            }
        }
    }
    if {$scale eq ""} {
        error "the CIF has no DS line"
    }
    if {![llength [dict get $boxes DIFF]]} {
        error "the layout has no diffusion"
    }
    return [list $scale $boxes]
}

# Test whether a point lies in any box
proc ringcheck::inside {x y boxes} {
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
            return 1
        }
    }
    return 0
}

# Merge boxes that share a span and touch along the other axis
proc ringcheck::merge {boxes axis} {
    if {$axis eq "x"} {
        set span {1 3}
        set run {0 2}
    } else {
        set span {0 2}
        set run {1 3}
    }
    set groups [dict create]
    foreach box $boxes {
        dict lappend groups [list [lindex $box [lindex $span 0]] [lindex $box [lindex $span 1]]] $box
    }
    set merged {}
    dict for {key group} $groups {
        set group [lsort -integer -index [lindex $run 0] $group]
        set current [lindex $group 0]
        foreach box [lrange $group 1 end] {
            if {[lindex $box [lindex $run 0]] <= [lindex $current [lindex $run 1]]} {
                set end [expr {max([lindex $current [lindex $run 1]], [lindex $box [lindex $run 1]])}]
                lset current [lindex $run 1] $end
            } else {
                lappend merged $current
                set current $box
            }
        }
        lappend merged $current
    }
    return $merged
}

# Grow the cuts on each kind of tap and merge them into runs
proc ringcheck::near_taps {boxes grow} {
    set diff [dict get $boxes DIFF]
    set psd [dict get $boxes PSD]
    set nwell [dict get $boxes NWELL]
    set poly [dict get $boxes POLY]
    set near [dict create NEAR_P {} NEAR_N {}]
    foreach cut [dict get $boxes CONT] {
        lassign $cut x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        set y [expr {($y0 + $y1) / 2}]
        if {![inside $x $y $diff] || [inside $x $y $poly]} {
            continue
        }
        set in_well [inside $x $y $nwell]
        set plus [inside $x $y $psd]
        if {$plus && !$in_well} {
            set kind NEAR_P
        } elseif {!$plus && $in_well} {
            set kind NEAR_N
        } else {
            continue
        }
        dict lappend near $kind [list [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
            [expr {$x1 + $grow}] [expr {$y1 + $grow}]]
    }
    dict for {kind grown} $near {
        dict set near $kind [merge [merge $grown x] y]
    }
    return $near
}

# Paint boxes onto the compressed grid
proc ringcheck::paint {flagsName xindex yindex ny boxes bit} {
    upvar 1 $flagsName flags
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set i1 [dict get $xindex $x1]
        set j0 [dict get $yindex $y0]
        set j1 [dict get $yindex $y1]
        for {set i [dict get $xindex $x0]} {$i < $i1} {incr i} {
            set row [expr {$i * $ny}]
            for {set j $j0} {$j < $j1} {incr j} {
                set k [expr {$row + $j}]
                lset flags $k [expr {[lindex $flags $k] | $bit}]
            }
        }
    }
}

# Flood the grid from its corner through every cell that is no wall
proc ringcheck::flood {nx ny wall} {
    set seen [lrepeat [expr {$nx * $ny}] 0]
    lset seen 0 1
    set queue [list 0]
    set head 0
    while {$head < [llength $queue]} {
        set cell [lindex $queue $head]
        incr head
        set i [expr {$cell / $ny}]
        set j [expr {$cell % $ny}]

        # Step diagonally too, so rings that touch only at a corner leak
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} {
                continue
            }
            set k [expr {$a * $ny + $b}]
            if {[lindex $seen $k] || [lindex $wall $k]} {
                continue
            }
            lset seen $k 1
            lappend queue $k
        }
    }
    return $seen
}

# Group the gate cells of one kind into fingers
proc ringcheck::fingers {nx ny gates} {
    set done [lrepeat [expr {$nx * $ny}] 0]
    set groups {}
    for {set start 0} {$start < $nx * $ny} {incr start} {
        if {![lindex $gates $start] || [lindex $done $start]} {
            continue
        }
        lset done $start 1
        set group [list $start]
        set head 0
        while {$head < [llength $group]} {
            set cell [lindex $group $head]
            incr head
            set i [expr {$cell / $ny}]
            set j [expr {$cell % $ny}]
            foreach {di dj} {-1 0 1 0 0 -1 0 1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} {
                    continue
                }
                set k [expr {$a * $ny + $b}]
                if {[lindex $gates $k] && ![lindex $done $k]} {
                    lset done $k 1
                    lappend group $k
                }
            }
        }
        lappend groups $group
    }
    return $groups
}

# Judge one cell's boxes and return its state and verdict line
proc ringcheck::judge {cell scale boxes expected} {
    variable largest_gap
    variable margin
    variable bits

    # Grow each tap cut by half the largest gap
    set grow [expr {$largest_gap / 2.0 / $scale}]
    if {abs($grow - round($grow)) > 1e-6} {
        error "half the largest gap is off the CIF grid"
    }
    set near [near_taps $boxes [expr {int(round($grow))}]]
    set layers [dict merge $boxes $near]
    dict unset layers CONT

    # Build the grid on every box edge, with a margin all round
    set xs {}
    set ys {}
    dict for {layer list} $layers {
        foreach box $list {
            lassign $box x0 y0 x1 y1
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
    }
    set pad [expr {int(round($margin / $scale))}]
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [lsort -integer -unique [concat [expr {[lindex $xs 0] - $pad}] $xs [expr {[lindex $xs end] + $pad}]]]
    set ys [lsort -integer -unique [concat [expr {[lindex $ys 0] - $pad}] $ys [expr {[lindex $ys end] + $pad}]]]
    set xindex [dict create]
    set yindex [dict create]
    set i 0
    foreach x $xs {
        dict set xindex $x $i
        incr i
    }
    set j 0
    foreach y $ys {
        dict set yindex $y $j
        incr j
    }
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # Paint the layers
    set flags [lrepeat [expr {$nx * $ny}] 0]
    dict for {layer bit} $bits {
        paint flags $xindex $yindex $ny [dict get $layers $layer] $bit
    }

    # Mark rings and gates
    set ring_p {}
    set ring_n {}
    set gate_n {}
    set gate_p {}
    foreach flag $flags {
        set diff [expr {$flag & 1}]
        set psd [expr {($flag & 2) != 0}]
        set well [expr {($flag & 4) != 0}]
        set poly [expr {($flag & 8) != 0}]
        set tap [expr {$diff && !$poly}]
        lappend ring_p [expr {$tap && $psd && !$well && ($flag & 16) != 0}]
        lappend ring_n [expr {$tap && !$psd && $well && ($flag & 32) != 0}]
        lappend gate_n [expr {$diff && $poly && !$well}]
        lappend gate_p [expr {$diff && $poly && $well}]
    }

    # Flood from outside through each kind of ring
    set outside_p [flood $nx $ny $ring_p]
    set outside_n [flood $nx $ny $ring_n]

    # Find the fingers that the flood reaches
    set counts {}
    set total 0
    set missing {}
    set problems {}
    foreach {kind gates outside ring} [list NMOS $gate_n $outside_p "p+ substrate ring" \
            PMOS $gate_p $outside_n "n+ n-well ring"] {
        set groups [fingers $nx $ny $gates]
        set open {}
        foreach group $groups {
            set reached 0
            set left {}
            set right {}
            set bottom {}
            set top {}
            foreach cell_index $group {
                if {[lindex $outside $cell_index]} {
                    set reached 1
                }
                set i [expr {$cell_index / $ny}]
                set j [expr {$cell_index % $ny}]
                lappend left [lindex $xs $i]
                lappend right [lindex $xs [expr {$i + 1}]]
                lappend bottom [lindex $ys $j]
                lappend top [lindex $ys [expr {$j + 1}]]
            }
            if {$reached} {
                set x [expr {([tcl::mathfunc::min {*}$left] + [tcl::mathfunc::max {*}$right]) / 2.0 * $scale}]
                set y [expr {([tcl::mathfunc::min {*}$bottom] + [tcl::mathfunc::max {*}$top]) / 2.0 * $scale}]
                lappend open [format "(%.3f, %.3f)" $x $y]
            }
        }
        lappend counts "[llength $groups] $kind"
        incr total [llength $groups]
        if {[dict exists $expected $kind] && [dict get $expected $kind] && ![llength $groups]} {
            lappend missing $kind
        }
        if {[llength $open]} {
            lappend problems "[llength $open] of [llength $groups] $kind fingers without a closed $ring,\
                at [join [lrange $open 0 1] { and }] um"
        }
    }

    if {[llength $missing]} {
        return [list failed "$cell: no [join $missing { or }] finger found, but the spec dict lists one"]
    }
    if {[llength $problems]} {
        return [list unguarded "$cell: unguarded, [join $problems {; }]"]
    }
    if {$total == 0} {
        return [list guarded "$cell: guarded, no MOS finger"]
    }
    return [list guarded "$cell: guarded, [join $counts { and }] fingers in closed rings"]
}

# Check every cell named on the command line
proc ringcheck::main {argv} {
    set options [arguments $argv]
    set expected [expected [dict get $options spec]]
    set failed {}
    set cells [dict get $options cells]
    puts "ringcheck: [llength $cells] cells, largest gap between ring contacts $ringcheck::largest_gap um"
    foreach cell $cells {
        if {[catch {
            check_mag [dict get $options mag] $cell
            lassign [cif_boxes [dict get $options mag] [dict get $options work] $cell] scale boxes
            set kinds [expr {[dict exists $expected $cell] ? [dict get $expected $cell] : {}}]
            judge $cell $scale $boxes $kinds
        } result]} {
            set result [list failed "$cell: cannot be judged, $result"]
        }
        lassign $result state line
        puts "ringcheck: $line"
        if {$state ne "guarded"} {
            lappend failed $cell
        }
    }
    if {[llength $failed]} {
        puts "ringcheck: FAIL, [llength $failed] of [llength $cells] cells unguarded or unread: [join $failed { }]"
        return 1
    }
    puts "ringcheck: PASS, every MOS finger of [llength $cells] cells sits in its closed ring"
    return 0
}

# Exit non-zero on any error, since Magic itself exits 0 after a failed script
if {[catch {ringcheck::main $argv} code]} {
    puts "ringcheck: FAIL, the check stopped: $code"
    exit 2
}
exit $code
