# Extracted guard ring tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spec netcheck.tcl]
set cases [file join $root tests cases wiring]

proc ring {name {ports {vss vdd}}} {
    return [netcheck::wiring guard_ring $ports [file join $::cases $name]]
}

# Extract the drawn ring
test extracted-guard-ring "the drawn guard ring extracts to two separate ports and no device" -body {
    set gds [file join $root build gds guard_ring.gds]
    if {![file exists $gds]} {
        error "no $gds: run make first"
    }
    set netlist [file join $root build extracted guard_ring.spice]
    file delete -force $netlist
    exec signoff extract [file join $root signoff primitives.toml] guard_ring 2>@1
    netcheck::wiring guard_ring {vss vdd} $netlist
} -result {}

# Written cases
test clean "a ring as Magic extracts it passes" -body {
    ring clean.spice
} -result {}

test shorted "rings on one net are reported" -body {
    ring shorted.spice
} -result {{guard_ring: ports are vss, expected vss vdd} {guard_ring: no coupling between vdd and vss, so they may be one net}}

test device "an extracted device is reported" -body {
    ring device.spice
} -result {{guard_ring: x0 is a device, a wiring cell holds none}}

test port-order "ports in the other order are reported" -body {
    ring renamed.spice
} -result {{guard_ring: ports are vdd vss, expected vss vdd}}

test missing "a missing netlist is an error" -body {
    ring no_such_file.spice
} -returnCodes error -match glob -result {cannot read extracted netlist *}

test garbled "a cut-off line is an error" -body {
    ring garbled.spice
} -returnCodes error -match glob -result {*:3: cannot read 'cw0 vdd'}

cleanupTests
