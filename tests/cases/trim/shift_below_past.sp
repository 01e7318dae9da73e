trim code shift, a pair just below 4 ns

Rplace place 0 1k

.control
let shift_code = 8
let shift_d0 = 3.9999e-9
let shift_d0_next = 3.81e-9
let shift_target = 4e-9
.include ../../../bench/trim_shift.ctl
print shift_extra
.endc

.end
