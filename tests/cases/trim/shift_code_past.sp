trim code shift, a code of 31, past the DAC's last pair

Rplace place 0 1k

.control
let shift_code = 31
let shift_d0 = 3.9e-9
let shift_d0_next = 3.8e-9
let shift_target = 4e-9
.include ../../../bench/trim_shift.ctl
print shift_extra
.endc

.end
