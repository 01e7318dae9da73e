trim code choice, an offset above 4 ns

Rplace place 0 1k

.control
let d0_code31 = 5.5e-9
let d0_code0 = 8e-9
.include ../../../bench/trim_picks.ctl
print law_4ns law_5ns
.endc

.end
