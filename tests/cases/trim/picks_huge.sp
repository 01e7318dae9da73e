trim code choice, a code 0 end of 1 s

Rplace place 0 1k

.control
let d0_code31 = 2.3074e-9
let d0_code0 = 1
.include ../../../bench/trim_picks.ctl
print law_4ns law_5ns
.endc

.end
