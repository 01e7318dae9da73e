tap_mux picks, no crossings
.control
.include baseline.ctl
unlet settle_delays
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
