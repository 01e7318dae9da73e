trim code choice, 4 ns just below code 5 and 5 ns just below code 2

Rplace place 0 1k

.control
let d0_code31 = 1.616791675e-9
let d0_code0 = 6.036444481e-9
.include ../../../bench/trim_picks.ctl
print law_4ns law_5ns
.endc

.end
