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
    set instances [dict create]
    foreach entry $lines {
        lassign $entry number line
        regsub {\s;.*$|\s\$.*$} $line {} line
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
    return $instances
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
        foreach unit [dict get $spec units] {
            dict set expect xunit_$unit \
                [netcheck::mim unit_$unit [dict get $spec unit] [list $unit bottom_$unit]]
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
        if {[dict get $have type] ne [dict get $want type]} {
            lappend differences "$cell: $name is [dict get $have type], the dict says [dict get $want type]"
        }
        if {[dict get $have nodes] ne [dict get $want nodes]} {
            lappend differences "$cell: $name connects [dict get $have nodes], the dict says [dict get $want nodes]"
        }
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
