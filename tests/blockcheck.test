# Block dict against netlist tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spec netcheck.tcl]
source [file join $root spec primitives.tcl]
source [file join $root spec tester.tcl]
set cases [file join $root tests cases netcheck]
set line_block [dict get $blocks delay_line]

# Compare the delay_line dict, or a changed copy, with a case netlist
proc block_check {name {block {}}} {
    puts "blockcheck: delay_line against $name"
    if {$block eq ""} {
        set block $::line_block
    }
    return [netcheck::block_compare delay_line $block $::primitives [file join $::cases $name]]
}

# Check the rules of a changed copy of the delay_line dict
proc block_rules {label block} {
    puts "blockcheck: rules of the dict with $label"
    return [netcheck::block_rules delay_line $block $::primitives]
}

# Project dict against the project netlist
test block-project "the delay_line dict agrees with netlist/delay_line.spice" -body {
    puts "blockcheck: delay_line against netlist/delay_line.spice"
    netcheck::block_compare delay_line $line_block $primitives [file join $root netlist delay_line.spice]
} -result {}

test block-close "the same netlist with its primitives included from another folder agrees" -body {
    block_check delay_line_close.spice
} -result {}

test block-instances "the dict gives 86 instances, 63 of them fine pairs" -body {
    set cells [dict create]
    dict for {instance want} [netcheck::block_expected delay_line $line_block $primitives] {
        dict incr cells [dict get $want type]
    }
    lsort -stride 2 $cells
} -result {bias_rppd 1 cap_array 7 cap_fine 63 delay_cell 12 inv_pair_cc 2 tap_mux 1}

# Netlist differences
test block-tap-moved "a tap pair one node further on is reported" -body {
    block_check delay_line_tap_moved.spice
} -result {{delay_line: xtap3 connects n5 n6 en3 vss, the dict says n4 n5 en3 vss}}

test block-missing "a missing fine pair is reported" -body {
    block_check delay_line_missing_fine.spice
} -result {{delay_line: xfine3_5 is in the dict but not in the netlist}}

test block-extra "an extra fine pair is reported" -body {
    block_check delay_line_extra_fine.spice
} -result {{delay_line: xfine0_1 is in the netlist but not in the dict}}

test block-wrong-cell "a tap pair of the wrong cell is reported" -body {
    block_check delay_line_wrong_cell.spice
} -result {{delay_line: xtap2 is cap_fine, the dict says cap_array}}

test block-buffer-sides "exchanged clock buffer sides are reported" -body {
    block_check delay_line_buffer_sides.spice
} -result {{delay_line: xclock_buffer connects n12 loop n12 clock_b vdd vss, the dict says n12 clock_b n12 loop vdd vss}}

test block-ports "exchanged ports are reported" -body {
    block_check delay_line_ports.spice
} -result {{delay_line: the netlist's ports are sut run cal tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 fine0 fine1 fine2 fine3 fine4 fine5 osc line vdd vss, the dict says sut run cal tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 fine0 fine1 fine2 fine3 fine4 fine5 line osc vdd vss}}

test block-multiplied "an m= on a stage is reported" -body {
    block_check delay_line_multiplied.spice
} -result {{delay_line: xstage5 carries m=, a block instance takes no parameter}}

test block-no-include "a cell that no included netlist defines is reported" -body {
    block_check delay_line_no_include.spice
} -result {{delay_line: no included netlist defines cap_fine}}

test block-bad-include "an include of a missing file is reported" -body {
    block_check delay_line_bad_include.spice
} -result {{delay_line: line 7 includes ../../../netlist/cap_arrays.spice, which cannot be read} {delay_line: no included netlist defines cap_array}}

test block-port-order "an included cell whose ports differ from its dict is reported" -body {
    block_check delay_line_port_order.spice
} -result {{delay_line: cap_array.spice gives cap_array the ports a b vss en, its dict says a b en vss}}

# Unreadable netlists
test block-missing-file "a missing netlist is an error" -body {
    block_check no_such_file.spice
} -returnCodes error -match glob -result {cannot read netlist *no_such_file.spice}

test block-garbled "a garbled stage line is an error" -body {
    block_check delay_line_garbled.spice
} -returnCodes error -match glob -result {*delay_line_garbled.spice:24: not a number: vbp}

# Tap pair rules
test block-tap-stacked "a tap pair stacked on another's node pair is reported" -body {
    set block $line_block
    dict set block taps pairs {{1 2} {1 2} {3 4} {4 5} {5 6} {6 7} {7 8}}
    block_rules "tap pairs 0 and 1 stacked" $block
} -result {{delay_line: tap pair 1 is on nodes {1 2}, it belongs on nodes {2 3}} {delay_line: tap pairs 0 and 1 are stacked on nodes {1 2}}}

test block-tap-stacked-netlist "the stacked tap pair also fails against the netlist" -body {
    set block $line_block
    dict set block taps pairs {{1 2} {1 2} {3 4} {4 5} {5 6} {6 7} {7 8}}
    block_check delay_line_close.spice $block
} -result {{delay_line: tap pair 1 is on nodes {1 2}, it belongs on nodes {2 3}} {delay_line: tap pairs 0 and 1 are stacked on nodes {1 2}} {delay_line: xtap1 connects n2 n3 en1 vss, the dict says n1 n2 en1 vss}}

test block-tap-outside "a tap pair on the tap node is outside the line" -body {
    set block $line_block
    dict set block taps pairs {{1 2} {2 3} {3 4} {4 5} {5 6} {6 7} {11 12}}
    block_rules "tap pair 6 on the tap node" $block
} -result {{delay_line: tap pair 6 on {11 12} is not inside the line (nodes 1 to 11)}}

test block-tap-input "a tap pair on the line input is outside the line" -body {
    set block $line_block
    dict set block taps pairs {{0 1} {2 3} {3 4} {4 5} {5 6} {6 7} {7 8}}
    block_rules "tap pair 0 on the line input" $block
} -result {{delay_line: tap pair 0 on {0 1} is not inside the line (nodes 1 to 11)}}

test block-tap-apart "a tap pair on nodes that are not adjacent is reported" -body {
    set block $line_block
    dict set block taps pairs {{1 3} {2 3} {3 4} {4 5} {5 6} {6 7} {7 8}}
    block_rules "tap pair 0 on nodes 1 and 3" $block
} -result {{delay_line: tap pair 0 on {1 3} is not two adjacent nodes}}

test block-tap-count "a missing tap pair is reported against the tap bits and the mux" -body {
    set block $line_block
    dict set block taps pairs {{1 2} {2 3} {3 4} {4 5} {5 6} {6 7}}
    block_rules "six tap pairs" $block
} -result {{delay_line: 6 tap pairs, but 3 tap bits select 7} {delay_line: the dict needs 6 en lines, 7 are in tap_mux}}

# Fine spread rules, the heavy node pair first and last
test block-fine-stacked-first "fine bit 1 with both pairs on node pair 0 is reported" -body {
    set block $line_block
    dict set block fine spread 1 {0 0}
    block_rules "bit 1 on node pair 0 twice" $block
} -result {{delay_line: fine bit 1 is stacked, 2 pairs on node pair 0 and 0 on node pair 1}}

test block-fine-stacked-last "fine bit 1 with both pairs on node pair 7 is reported" -body {
    set block $line_block
    dict set block fine spread 1 {7 7}
    block_rules "bit 1 on node pair 7 twice" $block
} -result {{delay_line: fine bit 1 is stacked, 2 pairs on node pair 7 and 0 on node pair 0}}

test block-fine-stacked-netlist "the stacked fine bit also fails against the netlist" -body {
    set block $line_block
    dict set block fine spread 1 {0 0}
    block_check delay_line_close.spice $block
} -result {{delay_line: fine bit 1 is stacked, 2 pairs on node pair 0 and 0 on node pair 1} {delay_line: xfine1_0 connects n2 n3 fine1 vss, the dict says n1 n2 fine1 vss} {delay_line: xfine1_1 connects n6 n7 fine1 vss, the dict says n1 n2 fine1 vss}}

test block-fine-top-stacked "the top bit with five pairs on one node pair is reported" -body {
    set block $line_block
    dict set block fine spread 5 {0 1 2 3 4 5 6 7 0 1 2 3 4 5 6 7 0 1 2 3 4 5 6 7 0 1 2 3 4 5 6 0}
    block_rules "bit 5 with five pairs on node pair 0" $block
} -result {{delay_line: fine bit 5 is stacked, 5 pairs on node pair 0 and 3 on node pair 7}}

test block-fine-code "low bits that share a node pair are reported by code" -body {
    set block $line_block
    dict set block fine spread 0 {0}
    block_rules "bits 0 and 2 sharing node pair 0" $block
} -result {{delay_line: fine code 5 loads the fine node pairs unevenly (2 0 1 0 1 0 1 0 pairs), as do 15 more codes}}

test block-fine-weight "a fine bit with the wrong number of pairs is reported" -body {
    set block $line_block
    dict set block fine spread 2 {0 2 4}
    block_rules "bit 2 with three pairs" $block
} -result {{delay_line: fine bit 2 has 3 pairs, its weight is 4}}

test block-fine-pair-outside "a fine node pair on the tap node is reported" -body {
    set block $line_block
    dict set block fine pairs {{1 2} {2 3} {3 4} {4 5} {5 6} {6 7} {7 8} {11 12}}
    block_rules "fine node pair 7 on the tap node" $block
} -result {{delay_line: fine node pair 7 on {11 12} is not inside the line (nodes 1 to 11)}}

test block-fine-pair-twice "a fine node pair given twice is reported" -body {
    set block $line_block
    dict set block fine pairs {{1 2} {2 3} {3 4} {4 5} {5 6} {6 7} {7 8} {1 2}}
    block_rules "fine node pairs 0 and 7 alike" $block
} -result {{delay_line: fine node pairs 0 and 7 are both nodes {1 2}}}

# Bit counts against the ports and cells
test block-fine-bits "five fine bits against six fine ports are reported" -body {
    set block $line_block
    dict set block fine bits 5
    dict unset block fine spread 5
    block_rules "five fine bits" $block
} -result {{delay_line: the dict needs 5 fine lines, 6 are in the ports}}

test block-trim-bits "six trim bits against five trim ports and pins are reported" -body {
    set block $line_block
    dict set block trim bits 6
    block_rules "six trim bits" $block
} -result {{delay_line: the dict needs 6 trim lines, 5 are in the ports} {delay_line: the dict needs 6 trim lines, 5 are in bias_rppd}}

test block-trim-gap "a gap in the trim ports is reported" -body {
    set block $line_block
    dict set block ports {sut run cal tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim5
        fine0 fine1 fine2 fine3 fine4 fine5 line osc vdd vss}
    block_rules "trim4 named trim5" $block
} -result {{delay_line: the trim lines in the ports are not numbered 0 upwards without a gap}}

# Node load and decoupling against the primitive dicts
test block-node-load "a node load unlike the stage cell's is reported" -body {
    set block $line_block
    dict set block node_load w 7.0
    block_rules "a 7.0 um node load" $block
} -result {{delay_line: the node load has w 7.0, delay_cell draws 5.4}}

test block-node-load-count "two node loads where the stage cell draws one are reported" -body {
    set block $line_block
    dict set block node_load count 2
    block_rules "two node loads" $block
} -result {{delay_line: the node load has count 2, delay_cell draws 1}}

test block-node-load-written "a size written as 5.40 agrees with 5.4" -body {
    set block $line_block
    dict set block node_load w 5.40
    block_rules "a 5.40 um node load" $block
} -result {}

test block-decoupling-inside "4.17 pF against the 3.969 pF MIM of vbn is within 5 %" -body {
    set block $line_block
    dict set block bias decoupling vbn capacitance 4.17
    block_rules "4.17 pF on vbn" $block
} -result {}

test block-decoupling-past "4.18 pF against the 3.969 pF MIM of vbn is reported" -body {
    set block $line_block
    dict set block bias decoupling vbn capacitance 4.18
    block_rules "4.18 pF on vbn" $block
} -result {{delay_line: decouple_n of bias_rppd gives 3.969 pF, the dict says 4.18 pF on vbn}}

test block-decoupling-low "3.77 pF against the 3.969 pF MIM of vbn is reported" -body {
    set block $line_block
    dict set block bias decoupling vbn capacitance 3.77
    block_rules "3.77 pF on vbn" $block
} -result {{delay_line: decouple_n of bias_rppd gives 3.969 pF, the dict says 3.77 pF on vbn}}

test block-decoupling-rail "a decoupling capacitor on the wrong rail is reported" -body {
    set block $line_block
    dict set block bias decoupling vbn rail vdd
    block_rules "vbn decoupled to vdd" $block
} -result {{delay_line: decouple_n of bias_rppd connects vbn vss, the dict says vbn vdd}}

test block-decoupling-exchanged "exchanged decoupling capacitors are reported" -body {
    set block $line_block
    dict set block bias decoupling vbn capacitor decouple_p
    dict set block bias decoupling vbp capacitor decouple_n
    block_rules "the two capacitors exchanged" $block
} -result {{delay_line: decouple_p of bias_rppd connects vbp vdd, the dict says vbn vss} {delay_line: decouple_n of bias_rppd connects vbn vss, the dict says vbp vdd}}

test block-decoupling-missing "a decoupling capacitor the bias cell lacks is reported" -body {
    set block $line_block
    dict set block bias decoupling vbn capacitor decouple_x
    block_rules "capacitor decouple_x" $block
} -result {{delay_line: bias_rppd has no capacitor decouple_x for vbn}}

test block-port-unused "a dict port that no instance reaches is reported" -body {
    set block $line_block
    dict set block ports {sut run cal tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4
        fine0 fine1 fine2 fine3 fine4 fine5 line osc ready vdd vss}
    block_check delay_line_close.spice $block
} -result {{delay_line: the netlist's ports are sut run cal tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 fine0 fine1 fine2 fine3 fine4 fine5 line osc vdd vss, the dict says sut run cal tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 fine0 fine1 fine2 fine3 fine4 fine5 line osc ready vdd vss} {delay_line: port ready reaches no instance}}

test block-pin-unruled "a primitive pin that no rule connects is an error" -body {
    puts "blockcheck: a cap_fine dict with a pin named hold"
    set cells $primitives
    dict set cells cap_fine ports {a b en hold vss}
    netcheck::block_expected delay_line $line_block $cells
} -returnCodes error -result {delay_line: no rule connects pin hold of cap_fine}

# Garbled dicts
test block-garbled-count "a stage count that is not a number is an error" -body {
    set block $line_block
    dict set block stages count twelve
    block_rules "twelve as a word" $block
} -returnCodes error -result {delay_line: stages count is not a count: twelve}

test block-no-taps "a dict without tap pairs is an error" -body {
    set block $line_block
    dict unset block taps pairs
    block_rules "no tap pairs" $block
} -returnCodes error -result {delay_line: the dict has no taps pairs}

test block-fine-index "a fine bit naming a node pair the dict lacks is an error" -body {
    set block $line_block
    dict set block fine spread 0 {8}
    block_rules "bit 0 on node pair 8" $block
} -returnCodes error -result {delay_line: fine bit 0 names node pair '8', the dict has fine node pairs 0 to 7}

test block-unknown-cell "a cell without a primitive dict is an error" -body {
    set block $line_block
    dict set block fine cell cap_tiny
    block_check delay_line_close.spice $block
} -returnCodes error -result {delay_line: cell cap_tiny has no ports in the primitive dicts}

cleanupTests
