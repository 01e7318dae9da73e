trim code shift, a pair that brackets 4 ns

Rplace place 0 1k

.control
let shift_code = 7
let shift_d0 = 4.181e-9
let shift_d0_next = 3.994e-9
let shift_target = 4e-9
.include ../../../bench/trim_shift.ctl
print shift_extra
.endc

.end
