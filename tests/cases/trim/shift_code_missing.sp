trim code shift, no code

Rplace place 0 1k

.control
let shift_d0 = 3.9e-9
let shift_d0_next = 3.7e-9
let shift_target = 4e-9
.include ../../../bench/trim_shift.ctl
print shift_extra
.endc

.end
