bias_rppd start-up figure, no steady current

Rplace place 0 1k

.control
let steady_current = 0
let ramped_current = 9.4e-6
.include ../../../bench/bias_rppd_start.ctl
print start_pct
.endc

.end
