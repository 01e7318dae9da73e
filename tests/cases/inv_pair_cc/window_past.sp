inv_pair_cc picks, a delay just past the window

* Dummy circuit for the operating point
Vone one 0 1
Rone one 0 1k

.control
op
let delay_a_rise = 200.1e-12
let delay_b_rise = 199.5e-12
let delay_a_fall = 19.0e-12
let delay_b_fall = 19.0e-12
let edge_a_rise = 21e-12
let edge_b_rise = 20e-12
let edge_a_fall = 19e-12
let edge_b_fall = 18e-12
.include ../../../bench/inv_pair_cc_picks.ctl
.endc

.end
