# Fine unit pair pick tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases cap_fine]

# Figures the picks print, in the order a case returns them
set figures {
    tap_rise_ps tap_fall_ps step_rise_ps step_fall_ps step_diff_pct
    ratio_rise ratio_fall ratio_min ratio_max float_steady_min_v float_first_min_v
}

# Run one case deck through the picks and return every figure as a dict
proc picks {name} {
    set deck [file join $::cases $name.sp]
    if {![file readable $deck]} {
        error "no case deck $deck"
    }
    puts "cap_fine picks: $name"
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

# Read the x extent and each port's centre x, in um, from a .mag file
# One unit is the kit's 0.01 um lambda scaled by the file's magscale.
proc columns {path} {
    if {![file readable $path]} {
        error "cannot read layout $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set unit ""
    set x0 ""
    set x1 ""
    set ports [dict create]
    set label ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                lassign $words - numerator denominator
                set unit [expr {0.01 * $numerator / $denominator}]
            }
            rect {
                if {[llength $words] != 5 || ![string is integer -strict [lindex $words 1]]
                        || ![string is integer -strict [lindex $words 3]]} {
                    error "$path:$number: cannot read '$line'"
                }
                set left [expr {min([lindex $words 1], [lindex $words 3])}]
                set right [expr {max([lindex $words 1], [lindex $words 3])}]
                set x0 [expr {$x0 eq "" ? $left : min($x0, $left)}]
                set x1 [expr {$x1 eq "" ? $right : max($x1, $right)}]
            }
            rlabel {
                if {[llength $words] != 8 || ![string is integer -strict [lindex $words 2]]
                        || ![string is integer -strict [lindex $words 4]]} {
                    error "$path:$number: cannot read '$line'"
                }
                set label [list [lindex $words 7] [expr {([lindex $words 2] + [lindex $words 4]) / 2.0}]]
                continue
            }
            port {
                if {$label eq ""} {
                    error "$path:$number: port with no label before it"
                }
                dict set ports {*}$label
            }
        }
        set label ""
    }
    if {$unit eq "" || $x0 eq ""} {
        error "$path: no magscale or no rect"
    }
    set result [list width [format %.3f [expr {($x1 - $x0) * $unit}]] \
        x0 [format %.3f [expr {$x0 * $unit}]]]
    foreach name [lsort [dict keys $ports]] {
        lappend result $name [format %.3f [expr {[dict get $ports $name] * $unit}]]
    }
    return $result
}

# List where a candidate leaves the reference's columns
proc column_misses {reference candidate} {
    set want [columns $reference]
    set have [columns $candidate]
    set misses {}
    foreach {key value} $want {
        if {![dict exists $have $key]} {
            lappend misses "$key: missing"
        } elseif {[dict get $have $key] != $value} {
            lappend misses "$key: [dict get $have $key], expected $value"
        }
    }
    return $misses
}

# Columns of the drawn cells
test fine-columns-drawn "cap_fine is as wide as cap_array, with every port at the same x" -body {
    foreach cell {cap_array cap_fine} {
        if {![file exists [file join $root build mag $cell.mag]]} {
            error "no build/mag/$cell.mag: run make build/gds/$cell.gds first"
        }
    }
    puts "cap_fine columns: drawn cells"
    column_misses [file join $root build mag cap_array.mag] [file join $root build mag cap_fine.mag]
} -result {}

# Columns of written layouts
proc column_case {name} {
    puts "cap_fine columns: $name"
    column_misses [file join $::cases column_reference.mag] [file join $::cases $name.mag]
}

test fine-columns-same "a layout with the reference's columns passes" -body {
    column_case column_same
} -result {}

test fine-columns-moved "a port 5 nm off its column is reported" -body {
    column_case column_moved
} -result {{a: -1.635, expected -1.640}}

test fine-columns-wide "a rect past the edge is reported" -body {
    column_case column_wide
} -result {{width: 17.610, expected 17.600} {x0: -8.810, expected -8.800}}

test fine-columns-no-port "a missing port is reported" -body {
    column_case column_no_port
} -result {{en: missing}}

test fine-columns-garbled "a cut-off rect is an error" -body {
    column_case column_garbled
} -returnCodes error -match glob -result {*column_garbled.mag:6: cannot read 'rect -1760 -626'}

test fine-columns-missing "a missing layout is an error" -body {
    column_case no_such_layout
} -returnCodes error -match glob -result {cannot read layout *}

# Failing values of the steps and ratios
set steps_failed {1000000000000.0000 1000000000000.0000 1000000000000.0000 1000000000000.0000 100.0000 0.0000 0.0000 0.0000 1000000.0000}
set step_figures {tap_rise_ps tap_fall_ps step_rise_ps step_fall_ps step_diff_pct ratio_rise ratio_fall ratio_min ratio_max}

# Least and greatest ratio, in both orders
test fine-rise-lower "a lower rising ratio is the least" -body {
    read_figures rise_lower ratio_rise ratio_fall ratio_min ratio_max step_diff_pct
} -result {0.6000 0.6500 0.6000 0.6500 8.0000}

test fine-fall-lower "a lower falling ratio is the least" -body {
    read_figures fall_lower ratio_rise ratio_fall ratio_min ratio_max step_diff_pct
} -result {0.6500 0.6000 0.6000 0.6500 8.0000}

test fine-tap-rise-larger "a larger rising tap step lowers the rising ratio" -body {
    read_figures tap_rise_larger ratio_min ratio_max
} -result {0.5714 0.6000}

test fine-tap-fall-larger "a larger falling tap step lowers the falling ratio" -body {
    read_figures tap_fall_larger ratio_min ratio_max
} -result {0.5714 0.6000}

# Lowest plate, in both orders
test fine-plates-a-lower "plate a lower in both windows gives its values" -body {
    read_figures plates_a_lower float_steady_min_v float_first_min_v
} -result {-0.2500 -0.4200}

test fine-plates-b-lower "plate b lower in both windows gives its values" -body {
    read_figures plates_b_lower float_steady_min_v float_first_min_v
} -result {-0.2500 -0.4200}

# Values just past the row bounds are reported as they are
test fine-ratio-past-low "a ratio of 0.5499 is reported" -body {
    read_figures ratio_past_low ratio_min ratio_max
} -result {0.5499 0.5600}

test fine-ratio-past-high "a ratio of 0.6501 is reported" -body {
    read_figures ratio_past_high ratio_min ratio_max
} -result {0.6400 0.6501}

test fine-symmetry-past "steps 1.003 % apart are reported" -body {
    read_figures symmetry_past step_diff_pct
} -result {1.0033}

test fine-plate-past "a steady plate at -0.3001 V is reported" -body {
    read_figures plate_past float_steady_min_v float_first_min_v
} -result {-0.3001 -0.4200}

# Window of a valid step
test fine-window-inside "a tap step of 99.9 ps is taken" -body {
    read_figures window_inside tap_fall_ps ratio_min
} -result {99.9000 0.0601}

test fine-window-past "a tap step of 100.1 ps fails every step and ratio" -body {
    read_figures window_past {*}$step_figures
} -result $steps_failed

test fine-zero-tap "a tap step of zero fails every step and ratio" -body {
    read_figures zero_tap {*}$step_figures
} -result $steps_failed

test fine-negative-step "a negative fine step fails every step and ratio" -body {
    read_figures negative_step {*}$step_figures
} -result $steps_failed

# Missing and garbled measures
test fine-preset-left "a step left at its preset of 1 s fails" -body {
    read_figures preset_left {*}$step_figures
} -result $steps_failed

test fine-missing-step "a missing fine step fails" -body {
    read_figures missing_step {*}$step_figures
} -result $steps_failed

test fine-missing-tap "a missing tap step fails" -body {
    read_figures missing_tap {*}$step_figures
} -result $steps_failed

test fine-two-values "a tap step with two values fails" -body {
    read_figures two_values {*}$step_figures
} -result $steps_failed

test fine-complex-step "a complex step fails" -body {
    read_figures complex_step {*}$step_figures
} -result $steps_failed

test fine-missing-plate "a missing plate fails both plate figures and leaves the steps" -body {
    read_figures missing_plate float_steady_min_v float_first_min_v ratio_min
} -result {-9.0000 -9.0000 0.6000}

test fine-complex-plate "a complex plate fails both plate figures" -body {
    read_figures complex_plate float_steady_min_v float_first_min_v
} -result {-9.0000 -9.0000}

test fine-plate-preset "a plate left at its preset of -9 V is reported and fails its row" -body {
    read_figures plate_preset float_steady_min_v float_first_min_v
} -result {-0.2500 -9.0000}

cleanupTests
