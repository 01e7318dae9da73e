tap_mux picks, sut falling slowest
.control
.include baseline.ctl
let sut_fall = 130e-12
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
