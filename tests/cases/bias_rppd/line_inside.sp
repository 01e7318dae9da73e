bias_rppd line estimate, each line just inside its bound

Rplace place 0 1k

.control
let rise_31 = 0.6745e-9
let fall_31 = 0.6750e-9
let rise_0 = 1.3e-9
let fall_0 = 1.3005e-9
.include ../../../bench/bias_rppd_line.ctl
print line_code31_ns line_code0_ns
.endc

.end
