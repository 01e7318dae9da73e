cap_fine picks, a complex plate

* Dummy circuit for the operating point
Vone one 0 1
Rone one 0 1k

.control
op
let step_rise = 6.0e-12
let step_fall = 6.0e-12
let tap_rise = 10e-12
let tap_fall = 10e-12
let plate_a_first = -0.42
let plate_b_first = -0.01 + sqrt(-1e-4)
let plate_a_steady = -0.25
let plate_b_steady = -0.02
.include ../../../bench/cap_fine_picks.ctl
.endc

.end
