tap_mux picks, the falling difference larger
.control
.include baseline.ctl
let loop_fall = 112e-12
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
