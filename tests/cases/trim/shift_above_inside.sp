trim code shift, a pair whose next code is just below 4 ns

Rplace place 0 1k

.control
let shift_code = 6
let shift_d0 = 4.39e-9
let shift_d0_next = 3.9999e-9
let shift_target = 4e-9
.include ../../../bench/trim_shift.ctl
print shift_extra
.endc

.end
