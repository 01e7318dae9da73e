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

# Judge the tcltest output
if {![file readable $outfile]} {
    puts "tests: no tcltest output at $outfile"
    exit 1
}
set channel [open $outfile r]
set output [read $channel]
close $channel
puts $output
source [file join $here runner.tcl]
if {[catch {runner::verdict $output $misses} result]} {
    puts "tests: $result"
    exit 1
}
lassign $result code lines
puts [join $lines \n]
exit $code
