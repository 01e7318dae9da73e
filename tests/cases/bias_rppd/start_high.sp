bias_rppd start-up figure, the ramped cell just over its bound

Rplace place 0 1k

.control
let steady_current = 10e-6
let ramped_current = 10.31e-6
.include ../../../bench/bias_rppd_start.ctl
print start_pct
.endc

.end
