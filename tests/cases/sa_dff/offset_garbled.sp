sa_dff picks, qb of one bisection run missing
Vtie tie 0 0
Rtie tie 0 1k
.control
.include base.ctl
let step_qb = vector(5)
let step_qb[0] = 1.2
let step_qb[1] = 0
let step_qb[2] = 0
let step_qb[3] = 1.2
let step_qb[4] = 0
.include ../../../bench/sa_dff_picks.ctl
print offset_ps
print sense_lead
print sense_lag
print sense_pin_lead
print sense_pin_lag
print clk_q_ps
.endc
.end
