tap_mux picks, sut rising slowest, the first of the four
.control
.include baseline.ctl
let sut_rise = 130e-12
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
