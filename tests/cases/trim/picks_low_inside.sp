trim code choice, 4 ns just inside code 0

Rplace place 0 1k

.control
let d0_code31 = 1.5e-9
let d0_code0 = 4.000358435e-9
.include ../../../bench/trim_picks.ctl
print law_4ns law_5ns
.endc

.end
