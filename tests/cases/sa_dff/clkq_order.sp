sa_dff picks, the slower fall comes first
Vtie tie 0 0
Rtie tie 0 1k
.control
.include base.ctl
let clkq_rise = vector(2)
let clkq_rise[0] = 200e-12
let clkq_rise[1] = 100e-12
let clkq_fall = vector(2)
let clkq_fall[0] = 250e-12
let clkq_fall[1] = 120e-12
.include ../../../bench/sa_dff_picks.ctl
print offset_ps
print sense_lead
print sense_lag
print sense_pin_lead
print sense_pin_lag
print clk_q_ps
.endc
.end
