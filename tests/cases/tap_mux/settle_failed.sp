tap_mux picks, a crossing left at the deck's failing preset
.control
.include baseline.ctl
let settle_delays[1] = 1
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
