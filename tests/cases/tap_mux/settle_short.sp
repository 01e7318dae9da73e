tap_mux picks, one crossing short
.control
.include baseline.ctl
compose settle_delays values 50e-12
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
