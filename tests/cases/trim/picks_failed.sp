trim code choice, the deck's failed code 31 end

Rplace place 0 1k

.control
let d0_code31 = -1
let d0_code0 = 6.502e-9
.include ../../../bench/trim_picks.ctl
print law_4ns law_5ns
.endc

.end
