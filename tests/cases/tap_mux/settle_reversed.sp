tap_mux picks, the later crossing first
.control
.include baseline.ctl
compose settle_delays values 80e-12 50e-12
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
