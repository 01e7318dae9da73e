sa_dff picks, leads read 0 then 1
Vtie tie 0 0
Rtie tie 0 1k
.control
.include base.ctl
let lead_q = vector(2)
let lead_q[0] = 0
let lead_q[1] = 1.2
let lead_qb = vector(2)
let lead_qb[0] = 1.2
let lead_qb[1] = 0
.include ../../../bench/sa_dff_picks.ctl
print offset_ps
print sense_lead
print sense_lag
print sense_pin_lead
print sense_pin_lag
print clk_q_ps
.endc
.end
