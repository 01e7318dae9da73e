tap_mux picks, loop_rise left at the deck's failing preset
.control
.include baseline.ctl
let loop_rise = 1
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
