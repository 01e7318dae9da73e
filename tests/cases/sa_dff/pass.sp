sa_dff picks, every figure valid
Vtie tie 0 0
Rtie tie 0 1k
.control
.include base.ctl
.include ../../../bench/sa_dff_picks.ctl
print offset_ps
print sense_lead
print sense_lag
print sense_pin_lead
print sense_pin_lag
print clk_q_ps
.endc
.end
