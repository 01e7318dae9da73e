# trim bench judge, code choice, shift and figures tests

package require tcltest
namespace import ::tcltest::*

set trim_root [file normalize [file join [file dirname [info script]] ..]]
set trim_cases [file join $trim_root tests cases trim]

# Run a case deck once and keep its printed figures
proc trim_figures {name} {
    global trim_cases trim_printed
    if {![info exists trim_printed($name)]} {
        set deck [file join $trim_cases $name.sp]
        if {![file readable $deck]} {
            error "no case deck $deck"
        }
        puts "trim: running $name"

        # ngspice exits with 1 on a deck that runs no analysis, so only its output is judged
        if {[catch {exec ngspice -b $deck 2>@1} output] && ![string match "CHILDSTATUS*" $::errorCode]} {
            error "ngspice did not run on $name: $output"
        }
        set figures [dict create]
        foreach line [split $output \n] {
            if {[regexp {^([a-z0-9_]+) = (\S+)$} [string trim $line] -> key value]} {
                dict set figures $key $value
            }
        }
        set trim_printed($name) $figures
    }
    return $trim_printed($name)
}

# Read named figures, rounded to six digits
proc trim_read {name keys} {
    set figures [trim_figures $name]
    set values {}
    foreach key $keys {
        if {![dict exists $figures $key]} {
            error "$name printed no $key"
        }
        lappend values [format %.6g [dict get $figures $key]]
    }
    return $values
}

set trim_edges {edge_d3 edge_d4 edge_d0 edge_retry}
set trim_codes {law_4ns law_5ns}
set trim_ends {d0_min_ns d0_max_ns}
set trim_steps {code_4ns d0_4ns_ns d0_4ns_next_ns lsb_4ns_ps code_5ns d0_5ns_ns d0_5ns_next_ns lsb_5ns_ps}

# Edge judge, valid delays and the margin of 1.5 ns to a 5 ns period
test trim-edges-valid "both delays inside the margin give their mean" -body {
    trim_read edges_valid $trim_edges
} -result {3e-09 3.01e-09 3.005e-09 0}

test trim-edges-d3-inside "d3 just inside the margin is kept" -body {
    trim_read edges_d3_inside $trim_edges
} -result {3.4999e-09 3e-09 3.24995e-09 0}

test trim-edges-d3-past "d3 just past the margin fails and asks for a period 2 ns longer" -body {
    trim_read edges_d3_past $trim_edges
} -result {-1 -1 -1 5.5001e-09}

test trim-edges-d4-inside "d4 just inside the margin is kept" -body {
    trim_read edges_d4_inside $trim_edges
} -result {3e-09 3.4999e-09 3.24995e-09 0}

test trim-edges-d4-past "d4 just past the margin fails and asks for a period 2 ns longer" -body {
    trim_read edges_d4_past $trim_edges
} -result {-1 -1 -1 5.5001e-09}

# Longer period from the longer delay, in both orders
test trim-edges-longer-order "the longer delay sets the new period in both orders" -body {
    list [trim_read edges_d3_longer edge_retry] [trim_read edges_d4_longer edge_retry]
} -result {6e-09 6e-09}

test trim-edges-d4-failed "a d4 past the run's end after a long d3 asks for a longer period" -body {
    trim_read edges_d4_failed $trim_edges
} -result {-1 -1 -1 6e-09}

# Missing or garbled delays
test trim-edges-d4-lost "a d4 that found no edge after a short d3 fails without a retry" -body {
    trim_read edges_d4_lost $trim_edges
} -result {-1 -1 -1 0}

test trim-edges-d3-missing "no d3 fails" -body {
    trim_read edges_d3_missing $trim_edges
} -result {-1 -1 -1 0}

test trim-edges-d3-negative "a negative d3 fails" -body {
    trim_read edges_d3_negative $trim_edges
} -result {-1 -1 -1 0}

test trim-edges-d4-garbled "a d4 of two values fails" -body {
    trim_read edges_d4_garbled $trim_edges
} -result {-1 -1 -1 0}

test trim-edges-d3-nan "a d3 that is not a number fails" -body {
    trim_read edges_d3_nan $trim_edges
} -result {-1 -1 -1 0}

test trim-edges-period-missing "no period fails" -body {
    trim_read edges_period_missing $trim_edges
} -result {-1 -1 -1 0}

test trim-edges-very-long "a delay past 50 ns fails without a retry" -body {
    trim_read edges_very_long $trim_edges
} -result {-1 -1 -1 0}

# Line level at the start, either side of half the supply
test trim-edges-start-high "a line that starts just above half the supply fails" -body {
    trim_read edges_start_high $trim_edges
} -result {-1 -1 -1 0}

test trim-edges-start-low "a line that starts just below half the supply is counted" -body {
    trim_read edges_start_low $trim_edges
} -result {3e-09 3.01e-09 3.005e-09 0}

# Code choice by the DAC law with its offset
test trim-picks-typical "the ends of a typical line give codes 7 and 3" -body {
    trim_read picks_typical $trim_codes
} -result {7 3}

test trim-picks-above-code "targets just above a code's law delay take that code" -body {
    trim_read picks_above_code $trim_codes
} -result {5 2}

test trim-picks-below-code "targets just below a code's law delay take the code before" -body {
    trim_read picks_below_code $trim_codes
} -result {4 1}

test trim-picks-low-past "a 4 ns target just beyond code 0 takes code 0" -body {
    trim_read picks_low_past $trim_codes
} -result {0 0}

test trim-picks-low-inside "a 4 ns target just inside code 0 takes code 0" -body {
    trim_read picks_low_inside $trim_codes
} -result {0 0}

test trim-picks-high-past "a 4 ns target just beyond code 31 takes code 30" -body {
    trim_read picks_high_past $trim_codes
} -result {30 17}

test trim-picks-high-inside "a 4 ns target just inside code 31 takes code 30" -body {
    trim_read picks_high_inside $trim_codes
} -result {30 17}

test trim-picks-offset "an offset above 4 ns puts both targets beyond code 31" -body {
    trim_read picks_offset $trim_codes
} -result {30 30}

# Ends out of order, missing or garbled
test trim-picks-swapped "ends in the wrong order fail" -body {
    trim_read picks_swapped $trim_codes
} -result {-1 -1}

test trim-picks-equal "equal ends fail" -body {
    trim_read picks_equal $trim_codes
} -result {-1 -1}

test trim-picks-missing "a missing end fails" -body {
    trim_read picks_missing $trim_codes
} -result {-1 -1}

test trim-picks-failed "an end that the deck left failed fails" -body {
    trim_read picks_failed $trim_codes
} -result {-1 -1}

test trim-picks-garbled "an end of two values fails" -body {
    trim_read picks_garbled $trim_codes
} -result {-1 -1}

test trim-picks-nan "an end that is not a number fails" -body {
    trim_read picks_nan $trim_codes
} -result {-1 -1}

test trim-picks-huge "an end of 1 s fails" -body {
    trim_read picks_huge $trim_codes
} -result {-1 -1}

# Shift of a pair that misses its target
test trim-shift-bracket "a pair that brackets 4 ns stays" -body {
    trim_read shift_bracket shift_extra
} -result -1

test trim-shift-below-past "a pair just below 4 ns moves one code down" -body {
    trim_read shift_below_past shift_extra
} -result 7

test trim-shift-at-target "a first code of exactly 4 ns stays" -body {
    trim_read shift_at_target shift_extra
} -result -1

test trim-shift-above-past "a next code of exactly 4 ns moves one code up" -body {
    trim_read shift_above_past shift_extra
} -result 8

test trim-shift-above-inside "a next code just below 4 ns stays" -body {
    trim_read shift_above_inside shift_extra
} -result -1

test trim-shift-ends "no shift leaves the DAC at code 0 or past code 31" -body {
    list [trim_read shift_below_code0 shift_extra] [trim_read shift_above_code30 shift_extra] [trim_read shift_code_past shift_extra]
} -result {-1 -1 -1}

test trim-shift-target-5ns "a pair below 5 ns moves one code down" -body {
    trim_read shift_target_5ns shift_extra
} -result 3

test trim-shift-bad-input "failed, unchosen, missing, garbled or out-of-range input moves nothing" -body {
    lmap name {shift_d0_failed shift_next_failed shift_code_unchosen shift_code_missing shift_d0_garbled shift_d0_nan shift_d0_huge} {
        trim_read $name shift_extra
    }
} -result {-1 -1 -1 -1 -1 -1 -1}

# Figures from the eight slots
test trim-figures-typical "valid slots without a shift give the ends and both steps" -body {
    trim_read figures_typical [concat $trim_ends $trim_steps]
} -result {2.3 6.5 7 4.181 3.994 187 3 5.197 4.879 318}

test trim-figures-reused "a pair on code 0 reuses its delay" -body {
    trim_read figures_reused [concat $trim_ends $trim_steps]
} -result {2.3 6.5 7 4.181 3.994 187 0 6.5 6.1 400}

# Shifted pairs, down and up
test trim-figures-shift-down "a shift code below the law's pair makes the pair" -body {
    trim_read figures_shift_down $trim_steps
} -result {7 4.181 3.994 187 3 5.197 4.879 318}

test trim-figures-shift-up "a shift code above the law's pair makes the pair" -body {
    trim_read figures_shift_up $trim_steps
} -result {7 4.181 3.994 187 3 5.197 4.879 318}

test trim-figures-shift-apart "shift codes that join neither pair leave the law's pairs" -body {
    trim_read figures_shift_apart $trim_steps
} -result {7 4.181 3.994 187 3 5.197 4.879 318}

test trim-figures-shift-failed "a shift code that failed fails its step" -body {
    trim_read figures_shift_failed $trim_steps
} -result {7 -1 3.994 1e+06 3 -1 4.879 1e+06}

# Ends
test trim-figures-ends-failed "ends that the deck left failed fail, the steps stand" -body {
    trim_read figures_ends_failed [concat $trim_ends $trim_steps]
} -result {1e+06 0 7 4.181 3.994 187 3 5.197 4.879 318}

test trim-figures-ends-swapped "ends in each other's slot fail" -body {
    trim_read figures_ends_swapped $trim_ends
} -result {1e+06 0}

# Step sense and its bound at zero
test trim-figures-step-reversed "a next code that is slower fails the step" -body {
    trim_read figures_step_reversed {lsb_4ns_ps lsb_5ns_ps}
} -result {1e+06 1e+06}

test trim-figures-step-past "a step just above zero is kept" -body {
    trim_read figures_step_past {lsb_4ns_ps lsb_5ns_ps}
} -result {0.001 0.001}

test trim-figures-step-zero "a zero step fails" -body {
    trim_read figures_step_zero {lsb_4ns_ps lsb_5ns_ps}
} -result {1e+06 1e+06}

# Failed, unchosen or wrong codes
test trim-figures-pair-failed "a failed next code fails its step" -body {
    trim_read figures_pair_failed $trim_steps
} -result {7 4.181 -1 1e+06 3 5.197 -1 1e+06}

test trim-figures-codes-apart "a pair that is not a code and the next one fails" -body {
    trim_read figures_codes_apart $trim_steps
} -result {-1 -1 -1 1e+06 -1 -1 -1 1e+06}

test trim-figures-codes-unchosen "unchosen codes fail the steps, the ends stand" -body {
    trim_read figures_codes_unchosen [concat $trim_ends $trim_steps]
} -result {2.3 6.5 -1 -1 -1 1e+06 -1 -1 -1 1e+06}

# Tables short, missing or out of range
test trim-figures-short "a table of seven slots fails every figure" -body {
    trim_read figures_short [concat $trim_ends $trim_steps]
} -result {1e+06 0 -1 -1 -1 1e+06 -1 -1 -1 1e+06}

test trim-figures-missing "no delays fail every figure" -body {
    trim_read figures_missing [concat $trim_ends $trim_steps]
} -result {1e+06 0 -1 -1 -1 1e+06 -1 -1 -1 1e+06}

test trim-figures-long-inside "a delay just below 1 us is kept" -body {
    trim_read figures_long_inside $trim_ends
} -result {2.3 999.999}

test trim-figures-long-past "a delay just above 1 us fails every figure" -body {
    trim_read figures_long_past [concat $trim_ends $trim_steps]
} -result {1e+06 0 -1 -1 -1 1e+06 -1 -1 -1 1e+06}

test trim-figures-nan "a delay that is not a number fails its own figure" -body {
    trim_read figures_nan [concat $trim_ends $trim_steps]
} -result {2.3 0 7 4.181 3.994 187 3 5.197 4.879 318}

cleanupTests
