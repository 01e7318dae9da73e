bias_rppd line estimate, a falling edge of code 31 and a rising edge of code 0 missing

Rplace place 0 1k

.control
let rise_31 = 0.45e-9
let fall_0 = 1.5e-9
.include ../../../bench/bias_rppd_line.ctl
print line_code31_ns line_code0_ns
.endc

.end
