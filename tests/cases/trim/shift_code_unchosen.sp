trim code shift, no code chosen

Rplace place 0 1k

.control
let shift_code = -1
let shift_d0 = -1
let shift_d0_next = -1
let shift_target = 4e-9
.include ../../../bench/trim_shift.ctl
print shift_extra
.endc

.end
