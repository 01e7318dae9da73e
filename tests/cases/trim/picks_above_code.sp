trim code choice, 4 ns just above code 5 and 5 ns just above code 2

Rplace place 0 1k

.control
let d0_code31 = 1.616541675e-9
let d0_code0 = 6.037629667e-9
.include ../../../bench/trim_picks.ctl
print law_4ns law_5ns
.endc

.end
