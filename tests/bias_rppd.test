# bias_rppd picks tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases bias_rppd]

# Run one deck and read its printed figures
proc picks {name} {
    set deck [file join $::cases $name.sp]
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    puts "bias_rppd picks: running $name"

    # ngspice exits with 1 on a deck that runs no analysis, so judge by what it printed
    if {[catch {exec ngspice -b $deck 2>@1} output] && ![string match "*CHILDSTATUS*" $::errorCode]} {
        error "ngspice did not run on $name: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key {step_n_pct step_p_pct step_min_pct range_n range_p range_min} {
        if {![dict exists $figures $key]} {
            error "$name printed no $key"
        }
    }
    return $figures
}

# Run one deck and read the named figures, rounded
proc read_figures {name keys} {
    set deck [file join $::cases $name.sp]
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    puts "bias_rppd figures: running $name"
    if {[catch {exec ngspice -b $deck 2>@1} output] && ![string match "*CHILDSTATUS*" $::errorCode]} {
        error "ngspice did not run on $name: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    set result {}
    foreach key $keys {
        if {![dict exists $figures $key]} {
            error "$name printed no $key"
        }
        lappend result [format %.4g [dict get $figures $key]]
    }
    return $result
}

# Round the figures that a test compares
proc figures {name keys} {
    set figures [picks $name]
    set result {}
    foreach key $keys {
        lappend result [format %.4g [dict get $figures $key]]
    }
    return $result
}

# Even lines
test linear "even lines give a least step of 100 % and their own ranges" -body {
    figures linear {step_n_pct step_p_pct step_min_pct range_n range_p range_min}
} -result {100 100 100 4.1 4.875 4.1}

# Least step, both orders
test weak-n "a weak NMOS carry is the least step" -body {
    figures weak_n {step_n_pct step_p_pct step_min_pct}
} -result {30.69 100 30.69}

test weak-p "a weak PMOS carry is the least step" -body {
    figures weak_p {step_n_pct step_p_pct step_min_pct}
} -result {100 30.69 30.69}

test past-step "a least step just under half the mean step is printed as such" -body {
    figures past_step {step_n_pct step_min_pct}
} -result {49.9 49.9}

test falling-step "a step that falls gives a negative least step" -body {
    figures falling_step {step_min_pct}
} -result {-52.54}

# Lesser range, both orders
test range-n "an NMOS range just under 3.25 is the lesser" -body {
    figures range_n {range_n range_p range_min}
} -result {3.24 3.26 3.24}

test range-p "a PMOS range just under 3.25 is the lesser" -body {
    figures range_p {range_n range_p range_min}
} -result {3.26 3.24 3.24}

# Inputs that must leave failing values
test falling-line "a line that falls from code 0 to 31 leaves the failing step" -body {
    figures falling_line {step_n_pct step_min_pct range_min}
} -result {-100 -100 0.225}

test zero-start "no current at code 0 leaves the failing range" -body {
    figures zero_start {range_n range_min}
} -result {0 0}

test missing-p "missing PMOS currents leave failing values" -body {
    figures missing_p {step_p_pct step_min_pct range_p range_min}
} -result {-100 -100 0 0}

test short-n "31 NMOS codes leave failing values" -body {
    figures short_n {step_n_pct step_min_pct range_n range_min}
} -result {-100 -100 0 0}

# Line estimates
test line-even "even edges give twelve times the stage delay" -body {
    read_figures line_even {line_code31_ns line_code0_ns}
} -result {1.8 6}

test line-rise-slower "slower rising edges give the mean of both edges" -body {
    read_figures line_rise_slower {line_code31_ns line_code0_ns}
} -result {1.8 6}

test line-fall-slower "slower falling edges give the mean of both edges" -body {
    read_figures line_fall_slower {line_code31_ns line_code0_ns}
} -result {1.8 6}

test line-past "lines just past their bounds are printed as such" -body {
    read_figures line_past {line_code31_ns line_code0_ns}
} -result {2.701 5.199}

test line-inside "lines just inside their bounds are printed as such" -body {
    read_figures line_inside {line_code31_ns line_code0_ns}
} -result {2.699 5.201}

test line-missing "a missing edge leaves the failing values" -body {
    read_figures line_missing {line_code31_ns line_code0_ns}
} -result {1e+06 0}

test line-no-edge "presets left by measures that found no edge fail" -body {
    read_figures line_no_edge {line_code31_ns line_code0_ns}
} -result {2e+09 0}

test line-garbled "edges of two values leave the failing values" -body {
    read_figures line_garbled {line_code31_ns line_code0_ns}
} -result {1e+06 0}

# Start-up figure
test start-equal "a ramped cell at the steady current gives 100 %" -body {
    read_figures start_equal {start_pct}
} -result {100}

test start-low "a ramped cell just under 97 % is printed as such" -body {
    read_figures start_low {start_pct}
} -result {96.9}

test start-high "a ramped cell just over 103 % is printed as such" -body {
    read_figures start_high {start_pct}
} -result {103.1}

test start-dead "a ramped cell left with no current gives almost 0 %" -body {
    read_figures start_dead {start_pct}
} -result {1e-05}

test start-zero "no steady current leaves the failing value" -body {
    read_figures start_zero {start_pct}
} -result {0}

test start-missing "a missing ramped current leaves the failing value" -body {
    read_figures start_missing {start_pct}
} -result {0}

test missing-deck "a missing deck is an error" -body {
    picks no_such_deck
} -returnCodes error -match glob -result {no deck *}

cleanupTests
