# Tester block dicts

# Units are um and pF. Node n0 is the line input and node n<count> the tap
# node. A node pair {a b} names the adjacent stage outputs n<a> and n<b> that
# one unit pair loads. Tap pair k is switched by en<k> of the mux. Each fine
# bit lists, one entry a pair, the indices into the fine node pairs that its
# pairs take. The node load is the fixed MIM of every stage node as the
# stage cell draws it, and each bias line names the capacitor of the bias
# cell that decouples it to its rail.

set blocks [dict create]

dict set blocks delay_line {
    ports {sut run cal tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4
           fine0 fine1 fine2 fine3 fine4 fine5 line osc vdd vss}
    stages {count 12 cell delay_cell}
    node_load {type cap_cmim w 5.4 l 5.4 count 1}
    taps {
        cell cap_array
        pairs {{1 2} {2 3} {3 4} {4 5} {5 6} {6 7} {7 8}}
    }
    fine {
        cell cap_fine
        bits 6
        pairs {{1 2} {2 3} {3 4} {4 5} {5 6} {6 7} {7 8} {8 9}}
        spread {
            0 {3}
            1 {1 5}
            2 {0 2 4 6}
            3 {0 1 2 3 4 5 6 7}
            4 {0 1 2 3 4 5 6 7 0 1 2 3 4 5 6 7}
            5 {0 1 2 3 4 5 6 7 0 1 2 3 4 5 6 7 0 1 2 3 4 5 6 7 0 1 2 3 4 5 6 7}
        }
    }
    trim {bits 5}
    bias {
        cell bias_rppd
        decoupling {
            vbn {capacitance 4.0 capacitor decouple_n rail vss}
            vbp {capacitance 4.0 capacitor decouple_p rail vdd}
        }
    }
    mux {cell tap_mux}
    buffers {cell inv_pair_cc}
}
