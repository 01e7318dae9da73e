sa_dff picks, no fall delays
Vtie tie 0 0
Rtie tie 0 1k
.control
.include base.ctl
unlet clkq_fall
.include ../../../bench/sa_dff_picks.ctl
print offset_ps
print sense_lead
print sense_lag
print sense_pin_lead
print sense_pin_lag
print clk_q_ps
.endc
.end
