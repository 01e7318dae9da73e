trim code shift, a pair at code 30 above 4 ns

Rplace place 0 1k

.control
let shift_code = 30
let shift_d0 = 4.3e-9
let shift_d0_next = 4.2e-9
let shift_target = 4e-9
.include ../../../bench/trim_shift.ctl
print shift_extra
.endc

.end
