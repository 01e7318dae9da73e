inv_pair_cc delay difference of the two inverters

* Supply and input
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0.2n 50p 50p 0.45n 1n)

* Shaping pair, both inverters on the one source
xshape in in_a in in_b vdd 0 inv_pair_cc

* Pair under test with equal loads
.param load=10f
xpair in_a out_a in_b out_b vdd 0 inv_pair_cc
Cload_a out_a 0 {load}
Cload_b out_b 0 {load}

* Time step, capped at 1 ps
* A 10 ps cap is half an output edge, and it moved the delays by up to 0.8 ps against a 2 ps cap.
.param time_step=1p
.tran {time_step} 3n 0 {time_step}

.control
run
let half = v(vdd)[0]/2
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* Preset failing values in case a measure finds no edge
let delay_a_rise = -1
let delay_b_rise = -1
let delay_a_fall = -1
let delay_b_fall = -1
let edge_a_rise = -1
let edge_b_rise = -1
let edge_a_fall = -1
let edge_b_fall = -1

* Measure on the fifth and sixth source edges
* Each edge is named by the pair's input, which the shaping pair inverts from the source.
meas tran delay_a_fall trig v(in_a) val=$&half fall=1 td=2.1n targ v(out_a) val=$&half rise=1 td=2.1n
meas tran delay_b_fall trig v(in_b) val=$&half fall=1 td=2.1n targ v(out_b) val=$&half rise=1 td=2.1n
meas tran delay_a_rise trig v(in_a) val=$&half rise=1 td=2.6n targ v(out_a) val=$&half fall=1 td=2.6n
meas tran delay_b_rise trig v(in_b) val=$&half rise=1 td=2.6n targ v(out_b) val=$&half fall=1 td=2.6n

* Measure the output edges from 10 to 90 % of the swing
meas tran edge_a_fall trig v(out_a) val=$&low rise=1 td=2.1n targ v(out_a) val=$&high rise=1 td=2.1n
meas tran edge_b_fall trig v(out_b) val=$&low rise=1 td=2.1n targ v(out_b) val=$&high rise=1 td=2.1n
meas tran edge_a_rise trig v(out_a) val=$&high fall=1 td=2.6n targ v(out_a) val=$&low fall=1 td=2.6n
meas tran edge_b_rise trig v(out_b) val=$&high fall=1 td=2.6n targ v(out_b) val=$&low fall=1 td=2.6n

* Report every delay for the hand check
let delay_a_rise_ps = 1e12 * delay_a_rise
let delay_b_rise_ps = 1e12 * delay_b_rise
let delay_a_fall_ps = 1e12 * delay_a_fall
let delay_b_fall_ps = 1e12 * delay_b_fall
print delay_a_rise_ps
print delay_b_rise_ps
print delay_a_fall_ps
print delay_b_fall_ps

* Pick the skew, the slowest delay and the slowest edge
.include inv_pair_cc_picks.ctl
.endc

.end
