tap_mux picks, no swings
.control
.include baseline.ctl
unlet glitch_swings
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
