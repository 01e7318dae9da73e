trim code choice, no code 0 end

Rplace place 0 1k

.control
let d0_code31 = 2.3074e-9
.include ../../../bench/trim_picks.ctl
print law_4ns law_5ns
.endc

.end
