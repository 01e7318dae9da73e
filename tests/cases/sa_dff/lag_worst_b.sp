sa_dff picks, lags read 1 then 0
Vtie tie 0 0
Rtie tie 0 1k
.control
.include base.ctl
let lag_q = vector(2)
let lag_q[0] = 1.2
let lag_q[1] = 0
let lag_qb = vector(2)
let lag_qb[0] = 0
let lag_qb[1] = 1.2
.include ../../../bench/sa_dff_picks.ctl
print offset_ps
print sense_lead
print sense_lag
print sense_pin_lead
print sense_pin_lag
print clk_q_ps
.endc
.end
