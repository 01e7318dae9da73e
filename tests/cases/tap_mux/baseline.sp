tap_mux picks, valid inputs
.control
.include baseline.ctl
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
