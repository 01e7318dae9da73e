sa_dff picks, a bracket 0.101 ps wide
Vtie tie 0 0
Rtie tie 0 1k
.control
.include base.ctl
let step_source = vector(6)
let step_source[0] = -50
let step_source[1] = 50
let step_source[2] = -10
let step_source[3] = -10.101
let step_source[4] = -10.2
let step_source[5] = -10.3
let step_q = vector(6)
let step_q[0] = 0
let step_q[1] = 1.2
let step_q[2] = 1.2
let step_q[3] = 0
let step_q[4] = 0
let step_q[5] = 0
let step_qb = vector(6)
let step_qb[0] = 1.2
let step_qb[1] = 0
let step_qb[2] = 0
let step_qb[3] = 1.2
let step_qb[4] = 1.2
let step_qb[5] = 1.2
let step_lead = step_source + 7
.include ../../../bench/sa_dff_picks.ctl
print offset_ps
print sense_lead
print sense_lag
print sense_pin_lead
print sense_pin_lag
print clk_q_ps
.endc
.end
