# Guard-ring check tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set ring_cases [file join $root tests cases ringcheck]
set ring_mag [file join $root build test ringcheck mag]
set ring_pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set ring_magicrc [file join $ring_pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Run a Magic script from the project root and return its exit code and output
proc ring_magic {args} {
    set here [pwd]
    cd $::root
    try {
        set code [catch {exec magic -dnull -noconsole -rcfile $::ring_magicrc {*}$args << "" 2>@1} output options]
    } finally {
        cd $here
    }
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "magic did not run: $output"
        }
        set code [lindex $status 2]
    }
    return [list $code $output]
}

# Run the check and keep its own lines
proc ring_check {args} {
    lassign [ring_magic layout/ringcheck.tcl {*}$args] code output
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^ringcheck: (.*)$} $line -> text]} {
            lappend lines $text
        }
    }
    return [list $code $lines]
}

# Check a drawn case and return the exit code and the line of the last cell named
proc ring_verdict {args} {
    lassign [ring_check -mag $::ring_mag {*}$args] code lines
    set cell [lindex $args end]
    return [list $code [lsearch -inline -glob $lines "$cell: *"]]
}

# Draw the cases
test ring-draw-cases "the case generator draws every case" -body {
    puts "ringcheck tests: drawing the cases into $ring_mag"
    file delete -force $ring_mag
    lassign [ring_magic [file join $ring_cases cells.tcl] $ring_mag] code output
    if {$code} {
        error "the case generator failed:\n$output"
    }
    lsort [lmap path [glob -directory $ring_mag *.mag] {file rootname [file tail $path]}]
} -result {cut_off gap_limit gap_narrow gap_wide garbled nmos_ringed orphan other_kit pmos_p_ring pmos_ringed ring_broken ring_missing sub_device sub_ringed sub_unguarded}

# Built primitives
set built {guard_ring cap_array cap_fine delay_cell inv_pair_cc bias_rppd sa_dff tap_mux delay_line}
test ring-built-cells "every built primitive passes" -body {
    puts "ringcheck tests: checking the built cells"
    foreach cell $built {
        if {![file exists [file join $root build mag $cell.mag]]} {
            error "no build/mag/$cell.mag: run make build/gds/$cell.gds first"
        }
    }
    lassign [ring_check -mag [file join $root build mag] {*}$built] code lines
    list $code [lmap line $lines {lindex [split $line ,] 0}]
} -result {0 {{9 cells} {guard_ring: guarded} {cap_array: guarded} {cap_fine: guarded} {delay_cell: guarded} {inv_pair_cc: guarded} {bias_rppd: guarded} {sa_dff: guarded} {tap_mux: guarded} {delay_line: guarded} PASS}}

# Rings of the right kind
test ring-nmos "an NMOS in its closed p+ substrate ring passes" -body {
    ring_verdict nmos_ringed
} -result {0 {nmos_ringed: guarded, 2 NMOS and 0 PMOS fingers in closed rings}}

test ring-pmos "a PMOS in its closed n+ n-well ring passes" -body {
    ring_verdict pmos_ringed
} -result {0 {pmos_ringed: guarded, 0 NMOS and 2 PMOS fingers in closed rings}}

# Gaps around the largest allowed
test ring-limit "the check allows 0.50 um between ring contacts" -body {
    lindex [ring_check -mag $ring_mag nmos_ringed] 1 0
} -result {1 cells, largest gap between ring contacts 0.50 um}

test ring-gap-narrow "a ring with a 0.49 um gap between contacts passes" -body {
    ring_verdict gap_narrow
} -result {0 {gap_narrow: guarded, 2 NMOS and 0 PMOS fingers in closed rings}}

test ring-gap-limit "a ring with a 0.50 um gap between contacts passes" -body {
    ring_verdict gap_limit
} -result {0 {gap_limit: guarded, 2 NMOS and 0 PMOS fingers in closed rings}}

test ring-gap-wide "a ring with a 0.51 um gap between contacts fails" -body {
    ring_verdict gap_wide
} -result {1 {gap_wide: unguarded, 2 of 2 NMOS fingers without a closed p+ substrate ring, at (0.405, 0.500) and (0.915, 0.500) um}}

# Missing, broken and wrong rings
test ring-missing "an NMOS with no ring fails" -body {
    ring_verdict ring_missing
} -result {1 {ring_missing: unguarded, 2 of 2 NMOS fingers without a closed p+ substrate ring, at (0.405, 0.500) and (0.915, 0.500) um}}

test ring-broken "a ring cut across its diffusion fails" -body {
    ring_verdict ring_broken
} -result {1 {ring_broken: unguarded, 2 of 2 NMOS fingers without a closed p+ substrate ring, at (0.405, 0.500) and (0.915, 0.500) um}}

test ring-wrong-kind "a PMOS with only a p+ substrate ring around its well fails" -body {
    ring_verdict pmos_p_ring
} -result {1 {pmos_p_ring: unguarded, 2 of 2 PMOS fingers without a closed n+ n-well ring, at (0.405, 0.500) and (0.915, 0.500) um}}

# Devices in subcells
test ring-subcell-ringed "a subcell NMOS inside the parent's ring passes" -body {
    ring_verdict sub_ringed
} -result {0 {sub_ringed: guarded, 2 NMOS and 0 PMOS fingers in closed rings}}

test ring-subcell-unguarded "a subcell NMOS with no ring fails" -body {
    ring_verdict sub_unguarded
} -result {1 {sub_unguarded: unguarded, 2 of 2 NMOS fingers without a closed p+ substrate ring, at (0.405, 0.680) and (0.915, 0.680) um}}

# Both orders
test ring-order-guarded-first "a guarded and an unguarded cell name only the unguarded one" -body {
    lassign [ring_check -mag $ring_mag nmos_ringed ring_missing] code lines
    list $code [lindex $lines end] [lsearch -inline -glob $lines {nmos_ringed: *}]
} -result {1 {FAIL, 1 of 2 cells unguarded or unread: ring_missing} {nmos_ringed: guarded, 2 NMOS and 0 PMOS fingers in closed rings}}

test ring-order-unguarded-first "the same cells in the other order name the same cell" -body {
    lassign [ring_check -mag $ring_mag ring_missing nmos_ringed] code lines
    list $code [lindex $lines end] [lsearch -inline -glob $lines {nmos_ringed: *}]
} -result {1 {FAIL, 1 of 2 cells unguarded or unread: ring_missing} {nmos_ringed: guarded, 2 NMOS and 0 PMOS fingers in closed rings}}

# Cells that cannot be read
test ring-no-file "a cell with no .mag file fails" -body {
    ring_verdict no_such_cell
} -match glob -result {1 {no_such_cell: cannot be judged, no file */no_such_cell.mag}}

test ring-cut-off "a .mag file cut off halfway fails" -body {
    ring_verdict cut_off
} -match glob -result {1 {cut_off: cannot be judged, */cut_off.mag: no '<< end >>' line, the file may be cut off}}

test ring-garbled "a .mag file with a short rect line fails" -body {
    ring_verdict garbled
} -match glob -result {1 {garbled: cannot be judged, */garbled.mag:*: cannot read 'rect * * *'}}

test ring-other-kit "a .mag file of another technology fails" -body {
    ring_verdict other_kit
} -match glob -result {1 {other_kit: cannot be judged, */other_kit.mag: technology 'nokit', expected 'ihp-sg13g2'}}

test ring-orphan "a cell whose subcell file is missing fails" -body {
    ring_verdict orphan
} -match glob -result {1 {orphan: cannot be judged, no file */no_such_subcell.mag}}

# Spec dicts
test ring-spec-device "a cell with no PMOS finger where its spec dict lists a PMOS fails" -body {
    ring_verdict -spec [file join $ring_cases spec_pmos.tcl] nmos_ringed
} -result {1 {nmos_ringed: no PMOS finger found, but the spec dict lists one}}

test ring-spec-garbled "a spec file that does not parse stops the check" -body {
    lassign [ring_check -mag $ring_mag -spec [file join $ring_cases spec_garbled.tcl] nmos_ringed] code lines
    list $code [lindex $lines end]
} -match glob -result {2 {FAIL, the check stopped: *}}

# Command line
test ring-no-cell "a run with no cell stops the check" -body {
    ring_check -mag $ring_mag
} -result {2 {{FAIL, the check stopped: no cell given}}}

test ring-bad-option "an unknown option stops the check" -body {
    ring_check -mags $ring_mag nmos_ringed
} -result {2 {{FAIL, the check stopped: unknown option -mags}}}

cleanupTests
