bias_rppd picks, 31 NMOS codes

Rplace place 0 1k

.control
let current_n = 100e-6 + 10e-6 * vector(31)
let current_p = 100e-6 + 10e-6 * vector(32)
.include ../../../bench/bias_rppd_picks.ctl
print step_n_pct step_p_pct step_min_pct
print range_n range_p range_min
.endc

.end
