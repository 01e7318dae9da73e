tap_mux picks, a crossing before its edge
.control
.include baseline.ctl
let settle_delays[0] = -1e-12
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
