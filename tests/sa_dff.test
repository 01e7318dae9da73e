# Comparator picks tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases sa_dff]

# Run one case deck and read its printed figures
proc picks {name} {
    global cases
    puts "sa_dff picks: $name"
    if {[catch {exec ngspice -b [file join $cases $name.sp] 2>@1} output]} {
        set output $::errorInfo
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(offset_ps|sense_lead|sense_lag|sense_pin_lead|sense_pin_lag|clk_q_ps) = (\S+)$} $line -> key value]} {
            dict set figures $key [expr {$value}]
        }
    }
    if {[dict size $figures] != 6} {
        error "$name: expected six figures, read [dict size $figures]\n$output"
    }
    return $figures
}

# Read one figure, rounded to 1e-4
proc figure {name key} {
    return [format %.4f [dict get [picks $name] $key]]
}

# Offset by bisection
test offset-pass "a clean bracket gives its middle referred to the pins" -body {
    figure pass offset_ps
} -result -3.0275

test offset-order "runs in reverse order give the same offset" -body {
    figure offset_order offset_ps
} -result -3.0275

test offset-narrow "a bracket 0.099 ps wide is accepted" -body {
    figure offset_narrow offset_ps
} -result -3.0495

test offset-wide "a bracket 0.101 ps wide fails" -body {
    figure offset_wide offset_ps
} -result 1000.0000

test offset-inverted "a 1 below a 0 fails" -body {
    figure offset_inverted offset_ps
} -result 1000.0000

test offset-inside "an undecided run inside the bracket is allowed" -body {
    figure offset_inside offset_ps
} -result -3.0350

test offset-outside "an undecided run outside the bracket fails" -body {
    figure offset_outside offset_ps
} -result 1000.0000

test offset-path "a path far from the bracket does not move the offset" -body {
    figure offset_path offset_ps
} -result -3.0275

test offset-garbled "a missing qb of one run fails" -body {
    figure offset_garbled offset_ps
} -result 1000.0000

test offset-missing "missing source leads fail" -body {
    figure offset_missing offset_ps
} -result 1000.0000

test offset-supply "a supply of zero fails" -body {
    figure no_supply offset_ps
} -result 1000.0000

# Sense about the offset
test sense-pass "clean leads and lags read 1 and 0" -body {
    list [figure pass sense_lead] [figure pass sense_lag] [figure pass sense_pin_lead] [figure pass sense_pin_lag]
} -result {1.0000 0.0000 1.0000 0.0000}

test lead-worst-a "leads 1 then 0 give 0" -body {
    figure lead_worst_a sense_lead
} -result 0.0000

test lead-worst-b "leads 0 then 1 give 0" -body {
    figure lead_worst_b sense_lead
} -result 0.0000

test lead-undecided "an undecided lead fails" -body {
    figure lead_undecided sense_lead
} -result -1.0000

test lead-threshold-in "q at 0.961 and qb at 0.239 of 1.2 V read 1" -body {
    figure lead_threshold_in sense_lead
} -result 1.0000

test lead-threshold-out "q at 0.959 of 1.2 V is undecided" -body {
    figure lead_threshold_out sense_lead
} -result -1.0000

test lag-worst-a "lags 0 then 1 give 1" -body {
    figure lag_worst_a sense_lag
} -result 1.0000

test lag-worst-b "lags 1 then 0 give 1" -body {
    figure lag_worst_b sense_lag
} -result 1.0000

test lag-undecided "an undecided lag reads 1" -body {
    figure lag_undecided sense_lag
} -result 1.0000

test lag-garbled "a missing qb of one lag fails" -body {
    figure lag_garbled sense_lag
} -result 1.0000

test pin-close "a lead 0.09 ps off its target keeps the sense figures" -body {
    list [figure pin_close sense_lead] [figure pin_close sense_lag]
} -result {1.0000 0.0000}

test pin-miss "a lead 0.11 ps off its target fails every sense figure" -body {
    list [figure pin_miss sense_lead] [figure pin_miss sense_lag] [figure pin_miss sense_pin_lead] [figure pin_miss sense_pin_lag]
} -result {-1.0000 1.0000 -1.0000 1.0000}

test sense-supply "a supply of zero fails the sense figures" -body {
    list [figure no_supply sense_lead] [figure no_supply sense_lag]
} -result {-1.0000 1.0000}

# Clock-to-q
test clkq-rise "a slower rise is taken" -body {
    figure pass clk_q_ps
} -result 200.0000

test clkq-fall "a slower fall is taken, listed first" -body {
    figure clkq_order clk_q_ps
} -result 250.0000

test clkq-negative "a negative delay fails" -body {
    figure clkq_negative clk_q_ps
} -result 1000000000000.0000

test clkq-missing "missing fall delays fail" -body {
    figure clkq_missing clk_q_ps
} -result 1000000000000.0000

cleanupTests
