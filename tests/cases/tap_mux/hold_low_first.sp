tap_mux picks, the low sample first and the high sample last in the window
.control
.include baseline.ctl
let hold_wave[0] = -0.04
let hold_wave[2] = 0.05
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
