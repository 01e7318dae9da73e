tap_mux picks, no levels
.control
.include baseline.ctl
unlet en_levels
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
