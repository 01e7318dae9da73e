trim code choice, 4 ns just inside code 31

Rplace place 0 1k

.control
let d0_code31 = 3.99995e-9
let d0_code0 = 10.88866667e-9
.include ../../../bench/trim_picks.ctl
print law_4ns law_5ns
.endc

.end
