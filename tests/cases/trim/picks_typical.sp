trim code choice, ends of a typical line

Rplace place 0 1k

.control
let d0_code31 = 2.3074e-9
let d0_code0 = 6.502e-9
.include ../../../bench/trim_picks.ctl
print law_4ns law_5ns
.endc

.end
