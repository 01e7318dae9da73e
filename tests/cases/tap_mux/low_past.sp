tap_mux picks, an expected-low level just above 10 % of vdd
.control
.include baseline.ctl
let en_levels[1] = 0.121
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
