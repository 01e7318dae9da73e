# Unit test runner

package require tcltest

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
set outdir [file join $root build test]
file mkdir $outdir
set outfile [file join $outdir tcltest.out]
file delete -force $outfile

# Read the listed misses
set misses {}
set listfile [file join $here misses.txt]
if {[file exists $listfile]} {
    set channel [open $listfile r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        lappend misses [lindex $line 0]
    }
    close $channel
}

# Run every test file in this process
tcltest::configure -testdir $here -singleproc 1 -outfile $outfile -verbose {body error}
tcltest::runAllTests

# Collect failed test names
if {![file readable $outfile]} {
    puts "tests: no tcltest output at $outfile"
    exit 1
}
set channel [open $outfile r]
set output [read $channel]
close $channel
puts $output
set failed [lsort -unique [regexp -all -inline -line {^==== (\S+) FAILED} $output]]
set failed [lmap {whole name} $failed {set name}]
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failcount]} {
    puts "tests: no summary line in the tcltest output"
    exit 1
}
if {[regexp -line {^Test files exiting with errors:} $output] || [regexp {Error in } $output]} {
    puts "tests: a test file did not run to its end"
    exit 1
}

# Split misses from failures
set listed [lmap name $failed {expr {$name in $misses ? $name : [continue]}}]
set unlisted [lmap name $failed {expr {$name in $misses ? [continue] : $name}}]
set mended [lmap name $misses {expr {$name in $failed ? [continue] : $name}}]
foreach name $listed {
    puts "listed miss: $name"
}
foreach name $mended {
    puts "listed miss now passes, take it off tests/misses.txt: $name"
}
puts "$passed passed, $failcount failed ([llength $listed] of them listed misses), $skipped skipped"
if {$skipped > 0 || [llength $unlisted] || [llength $mended]} {
    exit 1
}
exit 0
