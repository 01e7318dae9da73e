bias_rppd picks, a weak carry on the PMOS line

Rplace place 0 1k

.control
let current_n = vector(32)
let k = 0
while k < 32
  let current_n[k] = 100e-6 + 10e-6 * k
  let k = k + 1
end
let current_p = vector(32)
let k = 0
while k < 32
  let current_p[k] = 100e-6 + 10e-6 * k
  let k = k + 1
end
let k = 16
while k < 32
  let current_p[k] = current_p[k] - 7e-6
  let k = k + 1
end
.include ../../../bench/bias_rppd_picks.ctl
print step_n_pct step_p_pct step_min_pct
print range_n range_p range_min
.endc

.end
