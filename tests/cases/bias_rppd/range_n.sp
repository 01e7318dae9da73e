bias_rppd picks, the NMOS line just under the range bound

Rplace place 0 1k

.control
let current_n = vector(32)
let k = 0
while k < 32
  let current_n[k] = 100e-6 + 7.225806e-6 * k
  let k = k + 1
end
let current_p = vector(32)
let k = 0
while k < 32
  let current_p[k] = 100e-6 + 7.290323e-6 * k
  let k = k + 1
end
.include ../../../bench/bias_rppd_picks.ctl
print step_n_pct step_p_pct step_min_pct
print range_n range_p range_min
.endc

.end
