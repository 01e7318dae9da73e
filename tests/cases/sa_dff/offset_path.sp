sa_dff picks, a source-to-pin path that differs far from the bracket
Vtie tie 0 0
Rtie tie 0 1k
.control
.include base.ctl
let step_lead = step_source + 7
let step_lead[0] = -50 + 6
let step_lead[1] = 50 + 8
.include ../../../bench/sa_dff_picks.ctl
print offset_ps
print sense_lead
print sense_lag
print sense_pin_lead
print sense_pin_lag
print clk_q_ps
.endc
.end
