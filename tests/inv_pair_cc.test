# Inverter pair pick tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases inv_pair_cc]

# Run one case deck through the picks and return skew, slowest delay and slowest edge
proc picks {name} {
    set deck [file join $::cases $name.sp]
    if {![file readable $deck]} {
        error "no case deck $deck"
    }
    puts "inv_pair_cc picks: $name"
    set output [exec ngspice -b $deck 2>@1]
    set figures {}
    foreach figure {skew_ps delay_max_ps edge_max_ps} {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value]} {
            error "$name: ngspice printed no $figure"
        }
        lappend figures [format %.4f $value]
    }
    return $figures
}

# Larger difference and slowest values, in every order
test inv-pair-rise-a "A slower on the rising edge gives the rising difference" -body {
    picks rise_a_slower
} -result {0.5000 20.5000 21.0000}

test inv-pair-rise-b "B slower on the rising edge gives the same difference" -body {
    picks rise_b_slower
} -result {0.5000 20.5000 21.0000}

test inv-pair-fall-a "A slower on the falling edge gives the falling difference" -body {
    picks fall_a_slower
} -result {0.6000 20.6000 21.0000}

test inv-pair-fall-b "B slower on the falling edge gives the same difference" -body {
    picks fall_b_slower
} -result {0.6000 20.6000 21.0000}

# Differences just past the row bounds are reported as they are
test inv-pair-past-nominal "a difference of 0.201 ps is reported" -body {
    picks past_nominal
} -result {0.2010 20.2010 21.0000}

test inv-pair-past-mismatch "a difference of 1.001 ps is reported" -body {
    picks past_mismatch
} -result {1.0010 20.1000 21.0000}

# Window of a valid measure
test inv-pair-window-inside "a delay of 199.9 ps is taken" -body {
    picks window_inside
} -result {0.4000 199.9000 21.0000}

test inv-pair-window-past "a delay of 200.1 ps fails the skew and the delay" -body {
    picks window_past
} -result {1000000.0000 1000000.0000 21.0000}

test inv-pair-edge-past "an edge of 200.1 ps fails the edge alone" -body {
    picks edge_past
} -result {0.5000 20.5000 1000000.0000}

test inv-pair-zero "a delay of zero fails" -body {
    picks zero_delay
} -result {1000000.0000 1000000.0000 21.0000}

# Missing and garbled measures
test inv-pair-preset "a measure left at its preset fails" -body {
    picks preset_left
} -result {1000000.0000 1000000.0000 21.0000}

test inv-pair-missing-delay "a missing delay fails" -body {
    picks missing_delay
} -result {1000000.0000 1000000.0000 21.0000}

test inv-pair-missing-edge "a missing edge fails" -body {
    picks missing_edge
} -result {0.5000 20.5000 1000000.0000}

test inv-pair-two-values "a delay with two values fails" -body {
    picks two_values
} -result {1000000.0000 1000000.0000 21.0000}

test inv-pair-complex "a complex delay fails" -body {
    picks complex_value
} -result {1000000.0000 1000000.0000 21.0000}

cleanupTests
