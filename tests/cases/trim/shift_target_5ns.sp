trim code shift, a pair below 5 ns

Rplace place 0 1k

.control
let shift_code = 4
let shift_d0 = 4.879e-9
let shift_d0_next = 4.6e-9
let shift_target = 5e-9
.include ../../../bench/trim_shift.ctl
print shift_extra
.endc

.end
