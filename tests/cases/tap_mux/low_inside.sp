tap_mux picks, an expected-low level just below 10 % of vdd
.control
.include baseline.ctl
let en_levels[1] = 0.119
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
