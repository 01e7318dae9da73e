# Spec dict against netlist tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spec netcheck.tcl]
set cases [file join $root tests cases netcheck]

# Fixed dicts for the checker's own cases
set delay_spec {
    devices {
        starve_p {type sg13_lv_pmos w 4.0 l 0.30 nf 8 d np g vbp s vdd b vdd}
        input_p  {type sg13_lv_pmos w 4.0 l 0.13 nf 4 d out g in s np b vdd}
        input_n  {type sg13_lv_nmos w 4.0 l 0.13 nf 2 d out g in s nn b vss}
        starve_n {type sg13_lv_nmos w 4.0 l 0.30 nf 3 d nn g vbn s vss b vss}
    }
    load {type cap_cmim w 7.4 l 7.4 count 1 top out bottom vss}
}
set array_spec {
    unit {type cap_cmim w 1.25 l 1.25}
    switch {type sg13_lv_nmos w 0.5 l 0.13 nf 1}
    units {a b}
    dummies 2
}

set group_spec {
    unit {type cap_cmim w 1.25 l 1.25}
    switch {type sg13_lv_nmos w 1.0 l 0.13 nf 1}
    units {a b}
    group 2
    dummies 4
}

set bias_spec {
    resistors {
        resistor_1 {type rppd w 0.5 l 18.0 ends {vdd r1} bulk vss}
        resistor_2 {type rppd w 0.5 l 18.0 ends {r1 nref} bulk vss}
    }
    capacitors {
        decouple_n {type cap_cmim w 25.0 l 105.565 top vbn bottom vss}
    }
}

proc check {cell spec name} {
    return [netcheck::compare $cell $spec [file join $::cases $name]]
}

# Project dicts against project netlists
source [file join $root spec primitives.tcl]
foreach cell [lsort [dict keys $primitives]] {
    test project-$cell "the $cell dict agrees with netlist/$cell.spice" -body {
        netcheck::compare $cell [dict get $primitives $cell] [file join $root netlist $cell.spice]
    } -result {}
}

# Tolerance on both sides
test width-inside "a width 0.3 ppm off, split over two lines, agrees" -body {
    check delay_cell $delay_spec delay_cell_close.spice
} -result {}

test width-past "a width 3 ppm off is reported" -body {
    check delay_cell $delay_spec delay_cell_wide.spice
} -result {{delay_cell: xstarve_p has w=32.0001u, the dict says 32u}}

# Each kind of difference
test length "a longer device is reported" -body {
    check delay_cell $delay_spec delay_cell_long.spice
} -result {{delay_cell: xstarve_n has l=0.31u, the dict says 0.3u}}

test fingers "a finger count is reported at the same total width" -body {
    check delay_cell $delay_spec delay_cell_fingers.spice
} -result {{delay_cell: xinput_n has ng=3, the dict says 2}}

test terminals "exchanged drain and source are reported" -body {
    check delay_cell $delay_spec delay_cell_swapped.spice
} -result {{delay_cell: xinput_n connects nn in out vss, the dict says out in nn vss}}

test multiplier "an m= on an instance is reported" -body {
    check delay_cell $delay_spec delay_cell_multiplied.spice
} -result {{delay_cell: xload carries m=, repeat the instance instead}}

test missing-dummy "a missing dummy is reported" -body {
    check cap_array $array_spec cap_array_one_dummy.spice
} -result {{cap_array: xdummy_2 is in the dict but not in the netlist}}

test extra-unit "an extra unit is reported" -body {
    check cap_array $array_spec cap_array_three_units.spice
} -result {{cap_array: xunit_c is in the netlist but not in the dict}}

test ring-device "a device in the empty guard ring is reported" -body {
    check guard_ring {ports {vss vdd}} guard_ring_device.spice
} -result {{guard_ring: xstray is in the netlist but not in the dict}}

# Groups of units on one switch
test group-close "a group as the dict gives it agrees" -body {
    check cap_group $group_spec cap_group_close.spice
} -result {}

test group-own-plate "a group unit on a plate net of its own is reported" -body {
    check cap_group $group_spec cap_group_own_plate.spice
} -result {{cap_group: xunit_a_2 connects a bottom_a2, the dict says a bottom_a}}

test group-switch-width "a group switch of one unit's width is reported" -body {
    check cap_group $group_spec cap_group_narrow.spice
} -result {{cap_group: xswitch_b has w=0.5u, the dict says 1u}}

test group-single-names "single-cell unit names in a group are reported both ways" -body {
    check cap_group $group_spec cap_group_single_names.spice
} -result {{cap_group: xunit_a_1 is in the dict but not in the netlist} {cap_group: xunit_a_2 is in the dict but not in the netlist} {cap_group: xunit_a is in the netlist but not in the dict}}

test group-garbled "a group that is not a count is an error" -body {
    set spec $group_spec
    dict set spec group two
    check cap_group $spec cap_group_close.spice
} -returnCodes error -result {cap_group: group is not a count of units: two}

# Resistors and capacitors
test bias-close "resistors and a capacitor as the dict gives them agree, b=0 written or left out" -body {
    check bias $bias_spec bias_close.spice
} -result {}

test resistor-length "a longer resistor body is reported" -body {
    check bias $bias_spec bias_long.spice
} -result {{bias: xresistor_2 has l=18.5u, the dict says 18u}}

test resistor-bulk "a resistor bulk on the wrong net is reported" -body {
    check bias $bias_spec bias_bulk.spice
} -result {{bias: xresistor_1 connects vdd r1 vdd, the dict says vdd r1 vss}}

test resistor-bends "a bent body where the dict gives a straight one is reported" -body {
    check bias $bias_spec bias_bent.spice
} -result {{bias: xresistor_1 has b=1, the dict says 0}}

test resistor-bends-given "the dict's bends are compared with b" -body {
    set spec $bias_spec
    dict set spec resistors resistor_1 bends 1
    check bias $spec bias_bent.spice
} -result {}

test capacitor-plates "exchanged capacitor plates are reported" -body {
    check bias $bias_spec bias_plates.spice
} -result {{bias: xdecouple_n connects vss vbn, the dict says vbn vss}}

test capacitor-length "a capacitor 65 nm short is reported" -body {
    check bias $bias_spec bias_short_cap.spice
} -result {{bias: xdecouple_n has l=105.5u, the dict says 105.565u}}

test capacitor-missing "a missing capacitor is reported" -body {
    check bias $bias_spec bias_no_cap.spice
} -result {{bias: xdecouple_n is in the dict but not in the netlist}}

test resistor-extra "an extra resistor is reported" -body {
    check bias $bias_spec bias_extra.spice
} -result {{bias: xresistor_3 is in the netlist but not in the dict}}

test resistor-garbled "an unreadable resistor length is an error" -body {
    check bias $bias_spec bias_garbled.spice
} -returnCodes error -match glob -result {*:4: not a number: 18x5u}

test resistor-dict-garbled "an unreadable width in the dict is an error" -body {
    set spec $bias_spec
    dict set spec resistors resistor_2 w 0.5um
    check bias $spec bias_close.spice
} -returnCodes error -result {device resistor_2: w is not a number: 0.5um}

test resistor-one-end "a resistor with one end in the dict is an error" -body {
    set spec $bias_spec
    dict set spec resistors resistor_2 ends r1
    check bias $spec bias_close.spice
} -returnCodes error -result {device resistor_2 needs two ends, the dict gives 'r1'}

test capacitor-no-top "a capacitor without a top plate in the dict is an error" -body {
    set spec $bias_spec
    dict unset spec capacitors decouple_n top
    check bias $spec bias_close.spice
} -returnCodes error -result {device decouple_n has no terminal top}

# Unreadable input
test missing-file "a missing netlist is an error" -body {
    check delay_cell $delay_spec no_such_file.spice
} -returnCodes error -match glob -result {cannot read netlist *}

test garbled-number "an unreadable width is an error" -body {
    check delay_cell $delay_spec delay_cell_garbled.spice
} -returnCodes error -match glob -result {*:4: not a number: 3x2u}

test unterminated "a subcircuit with no .ends is an error" -body {
    check delay_cell $delay_spec delay_cell_unterminated.spice
} -returnCodes error -match glob -result {subcircuit delay_cell in * has no .ends}

test wrong-subcircuit "a netlist without the cell is an error" -body {
    check delay_cell $delay_spec other_cell.spice
} -returnCodes error -match glob -result {no subcircuit delay_cell in *}

test dict-incomplete "a dict device without a length is an error" -body {
    netcheck::compare delay_cell {devices {starve_p {type sg13_lv_pmos w 4.0 nf 8 d np g vbp s vdd b vdd}}} \
        [file join $cases delay_cell_close.spice]
} -returnCodes error -result {device starve_p has no l}

cleanupTests
