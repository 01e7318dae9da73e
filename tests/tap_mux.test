# tap_mux bench tap_mux_picks tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set tap_mux_cases [file join $root tests cases tap_mux]

# Run a case deck once and keep its printed figures
proc tap_mux_picks {name} {
    global tap_mux_cases tap_mux_picked
    if {![info exists tap_mux_picked($name)]} {
        puts "tap_mux picks: running $name"
        set deck [file join $tap_mux_cases $name.sp]
        if {![file readable $deck]} {
            error "no case deck $deck"
        }

        # ngspice exits non-zero on a deck without a circuit, so only its output is judged
        catch {exec ngspice -b $deck 2>@1} output
        set figures [dict create]
        foreach line [split $output \n] {
            if {[regexp {^([a-z_]+) = (\S+)$} [string trim $line] -> key value]} {
                dict set figures $key $value
            }
        }
        set tap_mux_picked($name) $figures
    }
    return $tap_mux_picked($name)
}

# Read one figure, rounded to six digits
proc tap_mux_pick {name key} {
    set figures [tap_mux_picks $name]
    if {![dict exists $figures $key]} {
        error "$name printed no $key"
    }
    return [format %.6g [dict get $figures $key]]
}

# Valid inputs
test tap-mux-baseline "valid inputs give every pick" -body {
    lmap key {wrong_outputs settle_ps glitch_pct gate_delay_ps path_diff_ps hold_high_v hold_low_v} {tap_mux_pick baseline $key}
} -result {0 80 4.16667 105 5 0.02 -0.03}

# Level thresholds on both sides
test tap-mux-low-past "an expected-low level just above 10 % of vdd is wrong" -body {
    tap_mux_pick low_past wrong_outputs
} -result 1

test tap-mux-low-inside "an expected-low level just below 10 % of vdd is right" -body {
    tap_mux_pick low_inside wrong_outputs
} -result 0

test tap-mux-high-past "an expected-high level just below 90 % of vdd is wrong" -body {
    tap_mux_pick high_past wrong_outputs
} -result 1

test tap-mux-high-inside "an expected-high level just above 90 % of vdd is right" -body {
    tap_mux_pick high_inside wrong_outputs
} -result 0

# Missing or short level input
test tap-mux-levels-short "a level short counts every output of the run as wrong" -body {
    tap_mux_pick levels_short wrong_outputs
} -result 21

test tap-mux-levels-missing "no levels count every output as wrong" -body {
    tap_mux_pick levels_missing wrong_outputs
} -result 21

test tap-mux-codes-missing "no codes leave the failing presets" -body {
    lmap key {wrong_outputs settle_ps glitch_pct} {tap_mux_pick codes_missing $key}
} -result {999 1e+06 1000}

test tap-mux-supply-missing "no supply fails the levels and the swings" -body {
    lmap key {wrong_outputs glitch_pct} {tap_mux_pick supply_missing $key}
} -result {21 1000}

# Settling, both orders and bad input
test tap-mux-settle-order "the later crossing wins in both orders" -body {
    list [tap_mux_pick baseline settle_ps] [tap_mux_pick settle_reversed settle_ps]
} -result {80 80}

test tap-mux-settle-short "a crossing short fails" -body {
    tap_mux_pick settle_short settle_ps
} -result 1e+06

test tap-mux-settle-negative "a crossing before its edge fails" -body {
    tap_mux_pick settle_negative settle_ps
} -result 1e+06

test tap-mux-settle-failed "the deck's failing preset stays far past the bound" -body {
    tap_mux_pick settle_failed settle_ps
} -result 1e+12

test tap-mux-settle-missing "no crossings fail" -body {
    tap_mux_pick settle_missing settle_ps
} -result 1e+06

# Glitch, both orders and missing input
test tap-mux-glitch-order "the largest swing wins first, in the middle and last" -body {
    list [tap_mux_pick glitch_first glitch_pct] [tap_mux_pick baseline glitch_pct] [tap_mux_pick glitch_last glitch_pct]
} -result {5 4.16667 5}

test tap-mux-glitch-missing "no swings fail" -body {
    tap_mux_pick glitch_missing glitch_pct
} -result 1000

# Gate delay, each edge slowest in turn
test tap-mux-gate-order "each of the four edges wins when it is slowest" -body {
    lmap name {gate_sut_rise gate_sut_fall gate_loop_rise baseline} {tap_mux_pick $name gate_delay_ps}
} -result {130 130 130 105}

test tap-mux-gate-missing "a missing edge fails the delay and the match" -body {
    lmap key {gate_delay_ps path_diff_ps} {tap_mux_pick gate_missing $key}
} -result {1e+06 1e+06}

test tap-mux-gate-failed "an edge at the deck's failing preset fails the delay and the match" -body {
    lmap key {gate_delay_ps path_diff_ps} {tap_mux_pick gate_failed $key}
} -result {1e+06 1e+06}

# Path match in both senses
test tap-mux-path-sense "the match is a magnitude whichever path is slower" -body {
    list [tap_mux_pick baseline path_diff_ps] [tap_mux_pick path_sut_slower path_diff_ps]
} -result {5 7}

test tap-mux-path-edge "the larger of the rising and falling differences wins" -body {
    tap_mux_pick path_fall_larger path_diff_ps
} -result 12

# Hold window
test tap-mux-hold-window "samples outside the window are ignored" -body {
    list [tap_mux_pick baseline hold_high_v] [tap_mux_pick baseline hold_low_v]
} -result {0.02 -0.03}

test tap-mux-hold-order "the extremes are found in the other order too" -body {
    list [tap_mux_pick hold_low_first hold_high_v] [tap_mux_pick hold_low_first hold_low_v]
} -result {0.05 -0.04}

test tap-mux-hold-missing "no window fails both extremes" -body {
    list [tap_mux_pick hold_mask_missing hold_high_v] [tap_mux_pick hold_mask_missing hold_low_v]
} -result {9 -9}

test tap-mux-hold-empty "an empty window fails both extremes" -body {
    list [tap_mux_pick hold_mask_empty hold_high_v] [tap_mux_pick hold_mask_empty hold_low_v]
} -result {9 -9}

test tap-mux-hold-short "a window shorter than the wave fails both extremes" -body {
    list [tap_mux_pick hold_mask_short hold_high_v] [tap_mux_pick hold_mask_short hold_low_v]
} -result {9 -9}

# Unreadable case
test tap-mux-missing-deck "a missing case deck is an error" -body {
    tap_mux_pick no_such_case wrong_outputs
} -returnCodes error -match glob -result {no case deck *}

cleanupTests
