# Spec dict against netlist

namespace eval netcheck {
    # Scale suffixes of SPICE numbers, longest first
    variable scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # Relative tolerance on W and L
    variable tolerance 1e-6
}

# Read a SPICE number such as 32u or 0.3e-6, in SI units
proc netcheck::number {text} {
    variable scales
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set factor 1.0
    if {$suffix ne ""} {
        set found 0
        foreach {prefix scale} $scales {
            if {[string match ${prefix}* $suffix]} {
                set factor $scale
                set found 1
                break
            }
        }
        if {!$found} {
            error "not a number: $text"
        }
    }
    return [expr {$mantissa * $factor}]
}

# Parse one subcircuit into instances
# Returns a dict: name -> {type TYPE nodes {...} params {...}}, keys in lower case.
proc netcheck::parse {path cell} {
    return [dict get [netcheck::subcircuit $path $cell] instances]
}

# Read one subcircuit with its ports and the file's includes
# Returns a dict: ports {...} instances {...} includes {{LINE PATH} ...}.
proc netcheck::subcircuit {path cell} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {[string match +* $line]} {
            if {![llength $lines]} {
                error "$path:$number: continuation with nothing before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # Collect the subcircuit body
    set inside 0
    set found 0
    set ports {}
    set includes {}
    set instances [dict create]
    foreach entry $lines {
        lassign $entry number line
        regsub {\s;.*$|\s\$.*$} $line {} line
        if {[regexp -nocase {^\.inc(?:lude)?\s+(\S+)$} $line -> included]} {
            lappend includes [list $number [string trim $included {"'}]]
            continue
        }
        set line [string tolower $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq [string tolower $cell]} {
                if {$found} {
                    error "$path:$number: subcircuit $cell defined twice"
                }
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {![string match x* $first]} {
            error "$path:$number: only subcircuit instances are expected, found '$first'"
        }

        # Split nodes, type and parameters
        set nodes {}
        set params [dict create]
        set type ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                if {![regexp {^([a-z_][a-z0-9_]*)=(\S+)$} $word -> key value]} {
                    error "$path:$number: cannot read parameter '$word'"
                }
                if {[catch {netcheck::number $value} parsed]} {
                    error "$path:$number: $parsed"
                }
                dict set params $key $parsed
            } elseif {[dict size $params]} {
                error "$path:$number: node '$word' after a parameter"
            } else {
                lappend nodes $word
            }
        }
        if {[llength $nodes] < 2} {
            error "$path:$number: instance $first has no subcircuit name"
        }
        set type [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {[dict exists $instances $first]} {
            error "$path:$number: instance $first appears twice"
        }
        dict set instances $first [dict create type $type nodes $nodes params $params]
    }
    if {!$found} {
        error "no subcircuit $cell in $path"
    }
    if {$inside} {
        error "subcircuit $cell in $path has no .ends"
    }
    return [dict create ports $ports instances $instances includes $includes]
}

# Expected instances of a MOS entry
proc netcheck::mos {name spec nodes} {
    foreach key {type w l nf} {
        if {![dict exists $spec $key]} {
            error "device $name has no $key"
        }
    }
    set fingers [dict get $spec nf]
    set params [dict create \
        w [expr {[dict get $spec w] * $fingers * 1e-6}] \
        l [expr {[dict get $spec l] * 1e-6}] \
        ng $fingers]
    return [dict create type [dict get $spec type] nodes $nodes params $params]
}

# Expected instance of a cap_cmim entry
proc netcheck::mim {name spec nodes} {
    foreach key {type w l} {
        if {![dict exists $spec $key]} {
            error "device $name has no $key"
        }
    }
    set params [dict create \
        w [expr {[dict get $spec w] * 1e-6}] \
        l [expr {[dict get $spec l] * 1e-6}]]
    return [dict create type [dict get $spec type] nodes $nodes params $params]
}

# Read a dict size in um, refusing text that is not a number
proc netcheck::size {name spec key} {
    if {![dict exists $spec $key]} {
        error "device $name has no $key"
    }
    set value [dict get $spec $key]
    if {![string is double -strict $value]} {
        error "device $name: $key is not a number: $value"
    }
    return $value
}

# Expected instance of an rppd entry
# The kit's rppd takes its bends as b, which a straight body leaves at 0.
proc netcheck::resistor {name spec} {
    foreach key {type ends bulk} {
        if {![dict exists $spec $key]} {
            error "device $name has no $key"
        }
    }
    set ends [dict get $spec ends]
    if {[llength $ends] != 2} {
        error "device $name needs two ends, the dict gives '$ends'"
    }
    set bends [expr {[dict exists $spec bends] ? [netcheck::size $name $spec bends] : 0}]
    set params [dict create \
        w [expr {[netcheck::size $name $spec w] * 1e-6}] \
        l [expr {[netcheck::size $name $spec l] * 1e-6}] \
        b $bends]
    return [dict create type [dict get $spec type] nodes [concat $ends [dict get $spec bulk]] \
        params $params defaults {b 0}]
}

# Expand a spec dict into expected instances
proc netcheck::expected {cell spec} {
    set expect [dict create]

    # Named devices with their terminals
    if {[dict exists $spec devices]} {
        dict for {name device} [dict get $spec devices] {
            set nodes {}
            foreach terminal {d g s b} {
                if {![dict exists $device $terminal]} {
                    error "device $name has no terminal $terminal"
                }
                lappend nodes [dict get $device $terminal]
            }
            dict set expect x$name [netcheck::mos $name $device $nodes]
        }
    }

    # Named resistors
    if {[dict exists $spec resistors]} {
        dict for {name resistor} [dict get $spec resistors] {
            dict set expect x$name [netcheck::resistor $name $resistor]
        }
    }

    # Named capacitors, top plate first
    if {[dict exists $spec capacitors]} {
        dict for {name capacitor} [dict get $spec capacitors] {
            foreach terminal {top bottom} {
                if {![dict exists $capacitor $terminal]} {
                    error "device $name has no terminal $terminal"
                }
            }
            netcheck::size $name $capacitor w
            netcheck::size $name $capacitor l
            dict set expect x$name [netcheck::mim $name $capacitor \
                [list [dict get $capacitor top] [dict get $capacitor bottom]]]
        }
    }

    # Fixed loads
    if {[dict exists $spec load]} {
        set load [dict get $spec load]
        set count [expr {[dict exists $load count] ? [dict get $load count] : 1}]
        set nodes [list [dict get $load top] [dict get $load bottom]]
        if {$count == 1} {
            dict set expect xload [netcheck::mim load $load $nodes]
        } else {
            for {set index 1} {$index <= $count} {incr index} {
                dict set expect xload_$index [netcheck::mim load $load $nodes]
            }
        }
    }

    # Switched units and dummies
    if {[dict exists $spec units]} {
        foreach key {unit switch} {
            if {![dict exists $spec $key]} {
                error "$cell has units but no $key"
            }
        }
        set group 0
        if {[dict exists $spec group]} {
            set group [dict get $spec group]
            if {![string is integer -strict $group] || $group < 1} {
                error "$cell: group is not a count of units: $group"
            }
        }
        foreach unit [dict get $spec units] {
            if {$group == 0} {
                dict set expect xunit_$unit \
                    [netcheck::mim unit_$unit [dict get $spec unit] [list $unit bottom_$unit]]
            }

            # A group's units of one port share its bottom plate net and switch
            for {set index 1} {$index <= $group} {incr index} {
                dict set expect xunit_${unit}_$index \
                    [netcheck::mim unit_${unit}_$index [dict get $spec unit] [list $unit bottom_$unit]]
            }
            dict set expect xswitch_$unit \
                [netcheck::mos switch_$unit [dict get $spec switch] [list bottom_$unit en vss vss]]
        }
        set dummies [expr {[dict exists $spec dummies] ? [dict get $spec dummies] : 0}]
        for {set index 1} {$index <= $dummies} {incr index} {
            dict set expect xdummy_$index \
                [netcheck::mim dummy_$index [dict get $spec unit] {vss vss}]
        }
    }
    return [string tolower $expect]
}

# Print a parameter as a netlist would
proc netcheck::show {key value} {
    if {$key in {w l}} {
        return "[format %.7g [expr {$value * 1e6}]]u"
    }
    return [format %.7g $value]
}

# Compare an instance's type and nodes with the dict's
proc netcheck::shape_problems {cell name want have} {
    set problems {}
    if {[dict get $have type] ne [dict get $want type]} {
        lappend problems "$cell: $name is [dict get $have type], the dict says [dict get $want type]"
    }
    if {[dict get $have nodes] ne [dict get $want nodes]} {
        lappend problems "$cell: $name connects [dict get $have nodes], the dict says [dict get $want nodes]"
    }
    return $problems
}

# Compare a dict with its netlist
# Returns a list of differences, empty when they agree; unreadable input is an error.
proc netcheck::compare {cell spec path} {
    variable tolerance
    set expect [netcheck::expected $cell $spec]
    set found [netcheck::parse $path $cell]
    set differences {}

    dict for {name want} $expect {
        if {![dict exists $found $name]} {
            lappend differences "$cell: $name is in the dict but not in the netlist"
            continue
        }
        set have [dict get $found $name]
        lappend differences {*}[netcheck::shape_problems $cell $name $want $have]
        dict for {key value} [dict get $want params] {
            if {[dict exists $have params $key]} {
                set actual [dict get $have params $key]
            } elseif {[dict exists $want defaults $key]} {
                set actual [dict get $want defaults $key]
            } else {
                lappend differences "$cell: $name has no $key"
                continue
            }
            if {abs($actual - $value) > $tolerance * abs($value)} {
                lappend differences "$cell: $name has $key=[netcheck::show $key $actual], the dict says [netcheck::show $key $value]"
            }
        }
        if {[dict exists $have params m]} {
            lappend differences "$cell: $name carries m=, repeat the instance instead"
        }
    }
    dict for {name have} $found {
        if {![dict exists $expect $name]} {
            lappend differences "$cell: $name is in the netlist but not in the dict"
        }
    }
    return $differences
}

# Check an extracted cell that holds only wiring
# Signoff's LVS refuses a schematic with no device, so this stands in for the
# guard ring: the ports must be the ones given, no device may be extracted,
# and every pair of ports must be coupled, which holds only for separate nets.
proc netcheck::wiring {cell ports path} {
    if {![file readable $path]} {
        error "cannot read extracted netlist $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set found {}
    set inside 0
    set elements {}
    set number 0
    foreach line $lines {
        incr number
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {[lindex $words 1] eq $cell} {
                    set found [lrange $words 2 end]
                    set inside 1
                }
            }
            .ends {
                set inside 0
            }
            default {
                if {$inside} {
                    if {[llength $words] < 3} {
                        error "$path:$number: cannot read '$line'"
                    }
                    lappend elements $words
                }
            }
        }
    }
    if {![llength $found]} {
        error "no subcircuit $cell in $path"
    }
    if {$inside} {
        error "subcircuit $cell in $path has no .ends"
    }

    set differences {}
    if {$found ne $ports} {
        lappend differences "$cell: ports are $found, expected $ports"
    }
    set coupled {}
    foreach words $elements {
        set name [lindex $words 0]
        switch -glob -- $name {
            c* {
                lappend coupled [lsort [lrange $words 1 2]]
            }
            r* {}
            default {
                lappend differences "$cell: $name is a device, a wiring cell holds none"
            }
        }
    }
    foreach first $ports {
        foreach second $ports {
            if {[string compare $first $second] >= 0} {
                continue
            }
            if {[lsort [list $first $second]] ni $coupled} {
                lappend differences "$cell: no coupling between $first and $second, so they may be one net"
            }
        }
    }
    return $differences
}

# Block dict against netlist

namespace eval netcheck {
    # Typical cap_cmim of the kit, F/um2 of plate and F/um of edge
    variable mim_area 1.5e-15
    variable mim_edge 40e-18

    # The bias cell's MIM alone must give each line's decoupling within this
    # share; its diodes and wiring add the rest, about 1 to 2 %.
    variable decoupling_tolerance 0.05
}

# Read a dict entry, refusing a missing key
proc netcheck::entry {name block args} {
    if {![dict exists $block {*}$args]} {
        error "$name: the dict has no [join $args { }]"
    }
    return [dict get $block {*}$args]
}

# Read a whole number from a dict entry
proc netcheck::count {name block args} {
    set value [netcheck::entry $name $block {*}$args]
    if {![string is integer -strict $value] || $value < 0} {
        error "$name: [join $args { }] is not a count: $value"
    }
    return $value
}

# Ports of a primitive cell from its dict
proc netcheck::cell_ports {name primitives cell} {
    if {![dict exists $primitives $cell ports]} {
        error "$name: cell $cell has no ports in the primitive dicts"
    }
    return [dict get $primitives $cell ports]
}

# Numbered ports such as trim0 trim1, in order
# Returns the count, or -1 when they are not numbered 0 upwards without a gap.
proc netcheck::numbered {ports prefix} {
    set numbers {}
    foreach port $ports {
        if {[regexp "^${prefix}(\[0-9\]+)\$" $port -> number]} {
            lappend numbers [scan $number %d]
        }
    }
    set count [llength $numbers]
    if {[lsort -integer $numbers] ne [netcheck::range 0 $count]} {
        return -1
    }
    return $count
}

# Integers from first up to, not including, last
proc netcheck::range {first last} {
    set values {}
    for {set value $first} {$value < $last} {incr value} {
        lappend values $value
    }
    return $values
}

# Check one node pair of the line
# Returns a problem, or an empty string when the pair is two adjacent inner nodes.
proc netcheck::node_pair {pair last} {
    if {[llength $pair] != 2
            || ![string is integer -strict [lindex $pair 0]]
            || ![string is integer -strict [lindex $pair 1]]} {
        return "is not a pair of node numbers"
    }
    lassign $pair first second
    if {$second != $first + 1} {
        return "is not two adjacent nodes"
    }
    if {$first < 1 || $second > $last} {
        return "is not inside the line (nodes 1 to $last)"
    }
    return ""
}

# Check node pairs inside the line and named once, pair k on k + 1 and k + 2 where placed
proc netcheck::pair_problems {name what doubled pairs last placed} {
    set problems {}
    set seen [dict create]
    set index 0
    foreach pair $pairs {
        set problem [netcheck::node_pair $pair $last]
        set home [list [expr {$index + 1}] [expr {$index + 2}]]
        if {$problem ne ""} {
            lappend problems "$name: $what $index on {$pair} $problem"
        } elseif {$placed && $pair ne $home} {
            lappend problems "$name: $what $index is on nodes {$pair}, it belongs on nodes {$home}"
        }
        if {[dict exists $seen $pair]} {
            lappend problems "$name: ${what}s [dict get $seen $pair] and $index $doubled {$pair}"
        } else {
            dict set seen $pair $index
        }
        incr index
    }
    return $problems
}

# Count unit pairs on each fine node pair
proc netcheck::loads {spread bits size} {
    set counts [lrepeat $size 0]
    foreach bit $bits {
        foreach index [dict get $spread $bit] {
            lset counts $index [expr {[lindex $counts $index] + 1}]
        }
    }
    return $counts
}

# Typical capacitance of a cap_cmim in pF
proc netcheck::mim_pf {name capacitor} {
    variable mim_area
    variable mim_edge
    set width [netcheck::size $name $capacitor w]
    set length [netcheck::size $name $capacitor l]
    return [expr {($width * $length * $mim_area + 2 * ($width + $length) * $mim_edge) * 1e12}]
}

# Check a block dict's own rules and its agreement with the primitive dicts
# Returns a list of problems, empty when the dict keeps every rule.
proc netcheck::block_rules {name block primitives} {
    variable decoupling_tolerance
    set problems {}
    set ports [netcheck::entry $name $block ports]
    set stages [netcheck::count $name $block stages count]
    set last [expr {$stages - 1}]
    if {$stages < 2} {
        error "$name: a line of $stages stages has no inner node"
    }

    # Trim bits against the ports and the bias cell
    set trim_bits [netcheck::count $name $block trim bits]
    set bias_cell [netcheck::entry $name $block bias cell]
    lappend problems {*}[netcheck::width $name trim $trim_bits $ports "the ports"]
    lappend problems {*}[netcheck::width $name trim $trim_bits \
        [netcheck::cell_ports $name $primitives $bias_cell] $bias_cell]

    # Tap pairs against the tap code and the mux enables
    set tap_pairs [netcheck::entry $name $block taps pairs]
    set tap_bits [netcheck::numbered $ports tap]
    if {$tap_bits < 0} {
        lappend problems "$name: the tap lines in the ports are not numbered 0 upwards without a gap"
    } elseif {[llength $tap_pairs] != (1 << $tap_bits) - 1} {
        lappend problems "$name: [llength $tap_pairs] tap pairs, but $tap_bits tap bits select [expr {(1 << $tap_bits) - 1}]"
    }
    set mux_cell [netcheck::entry $name $block mux cell]
    lappend problems {*}[netcheck::width $name en [llength $tap_pairs] \
        [netcheck::cell_ports $name $primitives $mux_cell] $mux_cell]

    # Tap pair k on nodes k + 1 and k + 2, never stacked
    lappend problems {*}[netcheck::pair_problems $name "tap pair" "are stacked on nodes" $tap_pairs $last 1]

    # Fine node pairs inside the line, each once
    set fine_pairs [netcheck::entry $name $block fine pairs]
    lappend problems {*}[netcheck::pair_problems $name "fine node pair" "are both nodes" $fine_pairs $last 0]

    # Fine bits against the ports
    set fine_bits [netcheck::count $name $block fine bits]
    lappend problems {*}[netcheck::width $name fine $fine_bits $ports "the ports"]
    set spread [netcheck::entry $name $block fine spread]
    if {[lsort -integer [dict keys $spread]] ne [netcheck::range 0 $fine_bits]} {
        error "$name: the fine spread gives bits [lsort [dict keys $spread]], the dict has $fine_bits fine bits"
    }

    # Fine bit b with 2^b pairs, spread before stacked
    set size [llength $fine_pairs]
    set spread_ok 1
    foreach bit [netcheck::range 0 $fine_bits] {
        set indices [dict get $spread $bit]
        foreach index $indices {
            if {![string is integer -strict $index] || $index < 0 || $index >= $size} {
                error "$name: fine bit $bit names node pair '$index', the dict has fine node pairs 0 to [expr {$size - 1}]"
            }
        }
        if {[llength $indices] != (1 << $bit)} {
            lappend problems "$name: fine bit $bit has [llength $indices] pairs, its weight is [expr {1 << $bit}]"
            set spread_ok 0
        }
        set counts [netcheck::loads $spread $bit $size]
        set most [tcl::mathfunc::max {*}$counts]
        set least [tcl::mathfunc::min {*}$counts]
        if {$most - $least > 1} {
            lappend problems "$name: fine bit $bit is stacked, $most pairs on node pair [lsearch $counts $most] and $least on node pair [lsearch $counts $least]"
            set spread_ok 0
        }
    }

    # Every fine code within one pair on each node pair
    if {$spread_ok} {
        set failing {}
        for {set code 1} {$code < (1 << $fine_bits)} {incr code} {
            set counts [netcheck::loads $spread [netcheck::code_bits $code $fine_bits] $size]
            if {[tcl::mathfunc::max {*}$counts] - [tcl::mathfunc::min {*}$counts] > 1} {
                if {![llength $failing]} {
                    set first_counts $counts
                }
                lappend failing $code
            }
        }
        if {[llength $failing]} {
            lappend problems "$name: fine code [lindex $failing 0] loads the fine node pairs unevenly ($first_counts pairs), as do [expr {[llength $failing] - 1}] more codes"
        }
    }

    # Node load against the stage cell's
    set stage_cell [netcheck::entry $name $block stages cell]
    set load [netcheck::entry $name $block node_load]
    if {![dict exists $primitives $stage_cell load]} {
        lappend problems "$name: $stage_cell has no load in the primitive dicts"
    } else {
        set drawn [dict get $primitives $stage_cell load]
        foreach key {type w l count} {
            set want [netcheck::load_value $load $key]
            set have [netcheck::load_value $drawn $key]
            if {$want ne $have} {
                set shown_want [expr {[dict exists $load $key] ? [dict get $load $key] : $want}]
                set shown_have [expr {[dict exists $drawn $key] ? [dict get $drawn $key] : $have}]
                lappend problems "$name: the node load has $key $shown_want, $stage_cell draws $shown_have"
            }
        }
    }

    # Decoupling against the bias cell's capacitors
    set bias_ports [netcheck::cell_ports $name $primitives $bias_cell]
    dict for {line decoupling} [netcheck::entry $name $block bias decoupling] {
        set value [netcheck::entry $name $decoupling capacitance]
        set capacitor [netcheck::entry $name $decoupling capacitor]
        set rail [netcheck::entry $name $decoupling rail]
        if {![string is double -strict $value] || $value <= 0} {
            error "$name: the decoupling of $line is not a capacitance: $value"
        }
        if {$line ni $bias_ports} {
            lappend problems "$name: $bias_cell has no pin $line to decouple"
            continue
        }
        if {![dict exists $primitives $bias_cell capacitors $capacitor]} {
            lappend problems "$name: $bias_cell has no capacitor $capacitor for $line"
            continue
        }
        set drawn [dict get $primitives $bias_cell capacitors $capacitor]
        set plates [list [netcheck::entry $capacitor $drawn top] [netcheck::entry $capacitor $drawn bottom]]
        if {$plates ne [list $line $rail]} {
            lappend problems "$name: $capacitor of $bias_cell connects $plates, the dict says $line $rail"
        }
        set typical [netcheck::mim_pf $capacitor $drawn]
        if {abs($typical - $value) > $decoupling_tolerance * $value} {
            lappend problems "$name: $capacitor of $bias_cell gives [format %.3f $typical] pF, the dict says $value pF on $line"
        }
    }
    return $problems
}

# One key of a load, numbers in a common form and one load by default
proc netcheck::load_value {load key} {
    if {![dict exists $load $key]} {
        if {$key eq "count"} {
            return 1
        }
        return ""
    }
    set value [dict get $load $key]
    if {[string is double -strict $value]} {
        return [expr {double($value)}]
    }
    return $value
}

# Bits set in a code
proc netcheck::code_bits {code bits} {
    set set {}
    foreach bit [netcheck::range 0 $bits] {
        if {$code & (1 << $bit)} {
            lappend set $bit
        }
    }
    return $set
}

# Check that numbered pins run from 0 to count - 1
proc netcheck::width {name prefix count ports owner} {
    set found [netcheck::numbered $ports $prefix]
    if {$found < 0} {
        return [list "$name: the $prefix lines in $owner are not numbered 0 upwards without a gap"]
    }
    if {$found != $count} {
        return [list "$name: the dict needs $count $prefix lines, $found are in $owner"]
    }
    return {}
}

# Nets of one instance in its cell's port order
proc netcheck::connect {name primitives cell pins} {
    set nets {}
    foreach port [netcheck::cell_ports $name $primitives $cell] {
        if {![dict exists $pins $port]} {
            error "$name: no rule connects pin $port of $cell"
        }
        lappend nets [dict get $pins $port]
    }
    return [dict create type $cell nodes $nets]
}

# Same-named nets for every pin of a cell
proc netcheck::same {name primitives cell} {
    set pins [dict create]
    foreach port [netcheck::cell_ports $name $primitives $cell] {
        dict set pins $port $port
    }
    return $pins
}

# Expand a block dict into expected instances
proc netcheck::block_expected {name block primitives} {
    set expect [dict create]
    set stages [netcheck::count $name $block stages count]
    set tap_node n$stages

    # Bias and trim
    set cell [netcheck::entry $name $block bias cell]
    dict set expect xbias [netcheck::connect $name $primitives $cell \
        [netcheck::same $name $primitives $cell]]

    # Tap decoder and line input gate
    set cell [netcheck::entry $name $block mux cell]
    set pins [netcheck::same $name $primitives $cell]
    dict set pins line_in n0
    dict set expect xmux [netcheck::connect $name $primitives $cell $pins]

    # Stages from n(i - 1) to n(i)
    set cell [netcheck::entry $name $block stages cell]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set pins [netcheck::same $name $primitives $cell]
        dict set pins in n[expr {$stage - 1}]
        dict set pins out n$stage
        dict set expect xstage$stage [netcheck::connect $name $primitives $cell $pins]
    }

    # Tap pairs
    set cell [netcheck::entry $name $block taps cell]
    set index 0
    foreach pair [netcheck::entry $name $block taps pairs] {
        set pins [dict create a n[lindex $pair 0] b n[lindex $pair 1] en en$index vss vss]
        dict set expect xtap$index [netcheck::connect $name $primitives $cell $pins]
        incr index
    }

    # Fine pairs of every bit
    set cell [netcheck::entry $name $block fine cell]
    set pairs [netcheck::entry $name $block fine pairs]
    dict for {bit indices} [netcheck::entry $name $block fine spread] {
        set unit 0
        foreach index $indices {
            set pair [lindex $pairs $index]
            if {[llength $pair] != 2} {
                error "$name: fine bit $bit names node pair '$index', which the dict does not give"
            }
            set pins [dict create a n[lindex $pair 0] b n[lindex $pair 1] en fine$bit vss vss]
            dict set expect xfine${bit}_$unit [netcheck::connect $name $primitives $cell $pins]
            incr unit
        }
    }

    # Clock buffer and cal inverter on the tap node, then the output buffers
    set cell [netcheck::entry $name $block buffers cell]
    dict set expect xclock_buffer [netcheck::connect $name $primitives $cell \
        [dict create in_a $tap_node out_a clock_b in_b $tap_node out_b loop vdd vdd vss vss]]
    dict set expect xoutput_buffer [netcheck::connect $name $primitives $cell \
        [dict create in_a clock_b out_a line in_b loop out_b osc vdd vdd vss vss]]
    return [string tolower $expect]
}

# Compare a block dict with its netlist
# Returns a list of differences, empty when they agree; unreadable input is an error.
proc netcheck::block_compare {name block primitives path} {
    set differences [netcheck::block_rules $name $block $primitives]
    set expect [netcheck::block_expected $name $block $primitives]
    set netlist [netcheck::subcircuit $path $name]
    set found [dict get $netlist instances]

    # Ports in the dict's order, each on some instance
    set ports [string tolower [list {*}[netcheck::entry $name $block ports]]]
    if {[dict get $netlist ports] ne $ports} {
        lappend differences "$name: the netlist's ports are [dict get $netlist ports], the dict says $ports"
    }
    set used {}
    dict for {instance want} $expect {
        lappend used {*}[dict get $want nodes]
    }
    foreach port $ports {
        if {$port ni $used} {
            lappend differences "$name: port $port reaches no instance"
        }
    }

    # Instances both ways
    dict for {instance want} $expect {
        if {![dict exists $found $instance]} {
            lappend differences "$name: $instance is in the dict but not in the netlist"
            continue
        }
        set have [dict get $found $instance]
        lappend differences {*}[netcheck::shape_problems $name $instance $want $have]
        if {[dict size [dict get $have params]]} {
            lappend differences "$name: $instance carries [join [dict keys [dict get $have params]] {, }]=, a block instance takes no parameter"
        }
    }
    dict for {instance have} $found {
        if {![dict exists $expect $instance]} {
            lappend differences "$name: $instance is in the netlist but not in the dict"
        }
    }

    # Every cell defined by an included netlist
    set defined [dict create]
    foreach include [dict get $netlist includes] {
        lassign $include number included
        set file [file join [file dirname $path] $included]
        if {![file readable $file]} {
            lappend differences "$name: line $number includes $included, which cannot be read"
            continue
        }
        set channel [open $file r]
        set text [read $channel]
        close $channel
        foreach {whole cell} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
            dict set defined [string tolower $cell] $file
        }
    }
    set cells {}
    dict for {instance want} $expect {
        lappend cells [dict get $want type]
    }

    # Included ports in the order of the primitive dicts
    foreach cell [lsort -unique $cells] {
        if {![dict exists $defined $cell]} {
            lappend differences "$name: no included netlist defines $cell"
            continue
        }
        set file [dict get $defined $cell]
        set have [dict get [netcheck::subcircuit $file $cell] ports]
        set want [string tolower [netcheck::cell_ports $name $primitives $cell]]
        if {$have ne $want} {
            lappend differences "$name: [file tail $file] gives $cell the ports $have, its dict says $want"
        }
    }
    return $differences
}
