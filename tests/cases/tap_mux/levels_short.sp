tap_mux picks, one level short
.control
.include baseline.ctl
compose en_levels values 0 0 0 0 0 0 0 1.2 0 0 0 0 0 0 1.2 1.2 0 0 0 0
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
