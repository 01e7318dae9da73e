bias_rppd line estimate, falling edges slower

Rplace place 0 1k

.control
let rise_31 = 0.4e-9
let fall_31 = 0.5e-9
let rise_0 = 1.4e-9
let fall_0 = 1.6e-9
.include ../../../bench/bias_rppd_line.ctl
print line_code31_ns line_code0_ns
.endc

.end
