tap_mux picks, loop rising slowest
.control
.include baseline.ctl
let loop_rise = 130e-12
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
