tap_mux picks, no loop_fall
.control
.include baseline.ctl
unlet loop_fall
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
