sa_dff picks, qb of one lag missing
Vtie tie 0 0
Rtie tie 0 1k
.control
.include base.ctl
let lag_qb = vector(1)
let lag_qb[0] = 1.2
.include ../../../bench/sa_dff_picks.ctl
print offset_ps
print sense_lead
print sense_lag
print sense_pin_lead
print sense_pin_lag
print clk_q_ps
.endc
.end
