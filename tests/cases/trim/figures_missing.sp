trim figures, no table of delays

Rplace place 0 1k

.control
compose slot_codes values 31 0 7 8 3 4 0 0
let slot_codes[6] = -1
let slot_codes[7] = -1
.include ../../../bench/trim_figures.ctl
print d0_min_ns d0_max_ns code_4ns d0_4ns_ns d0_4ns_next_ns lsb_4ns_ps code_5ns d0_5ns_ns d0_5ns_next_ns lsb_5ns_ps
.endc

.end
