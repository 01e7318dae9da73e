tap_mux picks, an expected-high level just above 90 % of vdd
.control
.include baseline.ctl
let en_levels[7] = 1.081
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
