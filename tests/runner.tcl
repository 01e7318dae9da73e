# Test runner verdict

namespace eval runner {}

# Names of failed tests, sorted
proc runner::failed {output} {
    set names {}
    foreach {whole name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend names $name
    }
    return [lsort -unique $names]
}

# Counts of the summary line
proc runner::summary {output} {
    set pattern {^\S*:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$}
    set lines [regexp -all -inline -line {^\S*:\s+Total\s.*$} $output]
    if {[llength $lines] != 1} {
        error "expected one summary line in the tcltest output, found [llength $lines]"
    }
    if {![regexp $pattern [lindex $lines 0] -> total passed skipped failed]} {
        error "summary line not read: [lindex $lines 0]"
    }
    if {$passed + $skipped + $failed != $total} {
        error "summary counts do not add up: [lindex $lines 0]"
    }
    return [dict create total $total passed $passed skipped $skipped failed $failed]
}

# Exit code and report lines
proc runner::verdict {output misses} {
    if {[regexp -line {^Test files exiting with errors:} $output]
            || [regexp -line {^Test file error:} $output]} {
        error "a test file did not run to its end"
    }
    set counts [summary $output]
    set failed [failed $output]
    if {[llength $failed] != [dict get $counts failed]} {
        error "the summary counts [dict get $counts failed] failed, but [llength $failed] FAILED lines were read"
    }
    set lines {}
    set code 0
    foreach name $failed {
        if {$name in $misses} {
            lappend lines "listed miss: $name"
        } else {
            lappend lines "failed: $name"
            set code 1
        }
    }
    foreach name $misses {
        if {$name ni $failed} {
            lappend lines "listed miss now passes, take it off tests/misses.txt: $name"
            set code 1
        }
    }
    set listed [llength [lmap name $failed {expr {$name in $misses ? $name : [continue]}}]]
    lappend lines "[dict get $counts passed] passed, [dict get $counts failed] failed ($listed of them listed misses), [dict get $counts skipped] skipped"
    if {[dict get $counts skipped] > 0} {
        set code 1
    }
    return [list $code $lines]
}
