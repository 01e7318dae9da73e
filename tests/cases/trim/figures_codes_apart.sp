trim figures, pairs that are not a code and the next one

Rplace place 0 1k

.control
compose slot_codes values 31 0 7 9 3 2 0 0
let slot_codes[6] = -1
let slot_codes[7] = -1
compose slot_d0 values 2.3e-9 6.5e-9 4.181e-9 3.994e-9 5.197e-9 4.879e-9 0 0
let slot_d0[6] = -1
let slot_d0[7] = -1
.include ../../../bench/trim_figures.ctl
print d0_min_ns d0_max_ns code_4ns d0_4ns_ns d0_4ns_next_ns lsb_4ns_ps code_5ns d0_5ns_ns d0_5ns_next_ns lsb_5ns_ps
.endc

.end
