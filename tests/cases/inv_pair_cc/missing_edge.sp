inv_pair_cc picks, an edge vector that is missing

* Dummy circuit for the operating point
Vone one 0 1
Rone one 0 1k

.control
op
let delay_a_rise = 20.5e-12
let delay_b_rise = 20.0e-12
let delay_a_fall = 18.0e-12
let delay_b_fall = 18.2e-12
let edge_a_rise = 21e-12
let edge_b_rise = 20e-12
let edge_a_fall = 19e-12
.include ../../../bench/inv_pair_cc_picks.ctl
.endc

.end
