trim code choice, a code 31 end that is not a number

Rplace place 0 1k

.control
let d0_code31 = 1e308 * 10 - 1e308 * 10
let d0_code0 = 6.502e-9
.include ../../../bench/trim_picks.ctl
print law_4ns law_5ns
.endc

.end
