tap_mux picks, the sut path slower on the rising edge
.control
.include baseline.ctl
let sut_rise = 102e-12
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
