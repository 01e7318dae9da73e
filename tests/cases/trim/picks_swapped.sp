trim code choice, the ends swapped

Rplace place 0 1k

.control
let d0_code31 = 6.502e-9
let d0_code0 = 2.3074e-9
.include ../../../bench/trim_picks.ctl
print law_4ns law_5ns
.endc

.end
