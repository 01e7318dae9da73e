trim code choice, equal ends

Rplace place 0 1k

.control
let d0_code31 = 4e-9
let d0_code0 = 4e-9
.include ../../../bench/trim_picks.ctl
print law_4ns law_5ns
.endc

.end
