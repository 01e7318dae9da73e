tap_mux picks, no supply
.control
.include baseline.ctl
unlet supply
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
