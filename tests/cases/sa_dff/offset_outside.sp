sa_dff picks, an undecided run outside the bracket
Vtie tie 0 0
Rtie tie 0 1k
.control
.include base.ctl
let step_q = vector(6)
let step_q[0] = 0.6
let step_q[1] = 1.2
let step_q[2] = 1.2
let step_q[3] = 0
let step_q[4] = 1.2
let step_q[5] = 0
let step_qb = vector(6)
let step_qb[0] = 0.6
let step_qb[1] = 0
let step_qb[2] = 0
let step_qb[3] = 1.2
let step_qb[4] = 0
let step_qb[5] = 1.2
.include ../../../bench/sa_dff_picks.ctl
print offset_ps
print sense_lead
print sense_lag
print sense_pin_lead
print sense_pin_lag
print clk_q_ps
.endc
.end
