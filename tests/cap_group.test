# Fine unit group pick tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases cap_group]

# Figures the picks print, in the order a case returns them
set figures {
    step1_rise_ps step1_fall_ps step2_sep_ps step2_group_ps step4_sep_ps step4_group_ps
    dev2_pct dev4_pct group_ron_cu_pct group_float_steady_min_v
}

# Run one case deck through the picks and return every figure as a dict
proc picks {name} {
    set deck [file join $::cases $name.sp]
    if {![file readable $deck]} {
        error "no case deck $deck"
    }
    puts "cap_group picks: $name"
    set output [exec ngspice -b $deck 2>@1]
    set values [dict create]
    foreach figure $::figures {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value]} {
            error "$name: ngspice printed no $figure"
        }
        dict set values $figure [format %.4f $value]
    }
    return $values
}

# Read some figures of one case
proc read_figures {name args} {
    set values [picks $name]
    return [lmap figure $args {dict get $values $figure}]
}

set step_failed 1000000000000.0000

# A passing run
test group-nominal "every figure of a passing run is reported" -body {
    read_figures nominal {*}$figures
} -result {6.0000 5.9000 11.9000 11.9150 23.8000 23.8300 0.2500 0.2542 0.4100 -0.2500}

# Worse edge of each deviation, in both orders
test group-dev2-rise-worse "a larger rising deviation of the group of two is taken" -body {
    read_figures dev2_rise_worse dev2_pct dev4_pct
} -result {0.5000 0.2542}

test group-dev2-fall-worse "a larger falling deviation of the group of two is taken" -body {
    read_figures dev2_fall_worse dev2_pct dev4_pct
} -result {0.5000 0.2542}

test group-dev4-rise-worse "a larger rising deviation of the group of four, below the separate step, is taken" -body {
    read_figures dev4_rise_worse dev2_pct dev4_pct
} -result {0.2500 0.5000}

test group-dev4-fall-worse "a larger falling deviation of the group of four is taken" -body {
    read_figures dev4_fall_worse dev2_pct dev4_pct
} -result {0.2500 0.5000}

# Slower switch, in both orders
test group-ron4-larger "the slower switch of the group of four is taken" -body {
    read_figures ron4_larger group_ron_cu_pct
} -result {0.4100}

test group-ron2-larger "the slower switch of the group of two is taken" -body {
    read_figures ron2_larger group_ron_cu_pct
} -result {0.4500}

# Lowest plate, each plate in turn
test group-plate-2a-lowest "plate a of the group of two is taken when lowest" -body {
    read_figures plate_2a_lowest group_float_steady_min_v
} -result {-0.2500}

test group-plate-2b-lowest "plate b of the group of two is taken when lowest" -body {
    read_figures plate_2b_lowest group_float_steady_min_v
} -result {-0.2600}

test group-plate-4a-lowest "plate a of the group of four is taken when lowest" -body {
    read_figures plate_4a_lowest group_float_steady_min_v
} -result {-0.2800}

test group-plate-4b-lowest "plate b of the group of four is taken when lowest" -body {
    read_figures plate_4b_lowest group_float_steady_min_v
} -result {-0.2700}

# Values just past the row bounds are reported as they are
test group-dev2-past "a group of two 0.501 % off is reported" -body {
    read_figures dev2_past dev2_pct
} -result {0.5010}

test group-dev4-past "a group of four 0.501 % off is reported" -body {
    read_figures dev4_past dev4_pct
} -result {0.5010}

test group-ron-past "a time constant of 2.001 % is reported" -body {
    read_figures ron_past group_ron_cu_pct
} -result {2.0010}

test group-plate-past "a shared plate at -0.3001 V is reported" -body {
    read_figures plate_past group_float_steady_min_v
} -result {-0.3001}

# Window of a valid step
test group-window-inside "separate and group steps of four of 99.9 ps are taken" -body {
    read_figures window_inside step4_sep_ps dev4_pct
} -result {61.7500 0.2542}

test group-window-past "a separate step of two of 100.1 ps fails the group of two only" -body {
    read_figures window_past step2_sep_ps step2_group_ps dev2_pct dev4_pct
} -result [list $step_failed $step_failed 100.0000 0.2542]

test group-negative "a negative separate step fails its group's figures" -body {
    read_figures negative_sep2 step2_sep_ps dev2_pct
} -result [list $step_failed 100.0000]

test group-zero "a zero group step fails its group's figures" -body {
    read_figures zero_grp4 step4_group_ps dev4_pct dev2_pct
} -result [list $step_failed 100.0000 0.2500]

# Missing and garbled measures
test group-missing-sep4 "a missing separate step of four fails the group of four only" -body {
    read_figures missing_sep4 step4_sep_ps step4_group_ps dev4_pct dev2_pct step1_rise_ps
} -result [list $step_failed $step_failed 100.0000 0.2500 6.0000]

test group-missing-one "a missing single step fails both single figures only" -body {
    read_figures missing_one step1_rise_ps step1_fall_ps dev2_pct dev4_pct
} -result [list $step_failed $step_failed 0.2500 0.2542]

test group-missing-grp2 "a missing group step of two fails the group of two" -body {
    read_figures missing_grp2 step2_group_ps dev2_pct
} -result [list $step_failed 100.0000]

test group-complex "a complex group step fails the group of four" -body {
    read_figures complex_grp4 step4_group_ps dev4_pct
} -result [list $step_failed 100.0000]

test group-preset-left "a group step left at its preset of 1 s fails" -body {
    read_figures preset_left step2_group_ps dev2_pct
} -result [list $step_failed 100.0000]

test group-two-values "a group step with two values fails" -body {
    read_figures two_values step4_group_ps dev4_pct
} -result [list $step_failed 100.0000]

test group-missing-ron "a missing time constant fails the switch figure" -body {
    read_figures missing_ron group_ron_cu_pct dev2_pct
} -result {100.0000 0.2500}

test group-complex-ron "a complex time constant fails the switch figure" -body {
    read_figures complex_ron group_ron_cu_pct
} -result {100.0000}

test group-zero-ron "a zero time constant fails the switch figure" -body {
    read_figures zero_ron group_ron_cu_pct
} -result {100.0000}

test group-missing-plate "a missing plate fails the plate figure and leaves the steps" -body {
    read_figures missing_plate group_float_steady_min_v dev4_pct
} -result {-9.0000 0.2542}

test group-complex-plate "a complex plate fails the plate figure" -body {
    read_figures complex_plate group_float_steady_min_v
} -result {-9.0000}

cleanupTests
