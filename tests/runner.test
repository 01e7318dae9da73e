# Test runner verdict tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests runner.tcl]
set runner_cases [file join $root tests cases runner]

proc runner_case {name} {
    set channel [open [file join $::runner_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Failed names in both orders
test runner-failed-za "two failures, later name first, give both names" -body {
    runner::failed [runner_case two_failures_za.out]
} -result {alpha-case zeta-case}

test runner-failed-az "two failures, earlier name first, give both names" -body {
    runner::failed [runner_case two_failures_az.out]
} -result {alpha-case zeta-case}

# Listed and unlisted failures
test runner-both-listed "two listed misses pass the run" -body {
    lindex [runner::verdict [runner_case two_failures_za.out] {zeta-case alpha-case}] 0
} -result 0

test runner-one-unlisted "a failure that is not listed fails the run" -body {
    runner::verdict [runner_case two_failures_az.out] {zeta-case}
} -result {1 {{failed: alpha-case} {listed miss: zeta-case} {1 passed, 2 failed (1 of them listed misses), 0 skipped}}}

test runner-mended "a listed miss that passes fails the run" -body {
    runner::verdict [runner_case all_pass.out] {alpha-case}
} -result {1 {{listed miss now passes, take it off tests/misses.txt: alpha-case} {2 passed, 0 failed (0 of them listed misses), 0 skipped}}}

test runner-all-pass "a clean output passes" -body {
    runner::verdict [runner_case all_pass.out] {}
} -result {0 {{2 passed, 0 failed (0 of them listed misses), 0 skipped}}}

# Skipped tests fail
test runner-skipped "one skipped test fails the run" -body {
    lindex [runner::verdict [runner_case one_skipped.out] {}] 0
} -result 1

# Broken outputs fail
test runner-file-error "a test file that stops with an error fails" -body {
    runner::verdict [runner_case file_error.out] {}
} -returnCodes error -result {a test file did not run to its end}

test runner-no-summary "output without its summary line fails" -body {
    runner::verdict [runner_case no_summary.out] {}
} -returnCodes error -result {expected one summary line in the tcltest output, found 0}

test runner-garbled-summary "a word where a count belongs fails" -body {
    runner::verdict [runner_case garbled_summary.out] {}
} -returnCodes error -match glob -result {summary line not read: *}

test runner-missing-case "an empty output fails" -body {
    runner::verdict {} {}
} -returnCodes error -result {expected one summary line in the tcltest output, found 0}

test runner-count-mismatch "a failed count without its FAILED lines fails" -body {
    set text [string map [list "Passed\t2" "Passed\t1" "Failed\t0" "Failed\t1"] [runner_case all_pass.out]]
    runner::verdict $text {}
} -returnCodes error -result {the summary counts 1 failed, but 0 FAILED lines were read}

cleanupTests
