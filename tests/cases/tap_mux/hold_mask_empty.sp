tap_mux picks, an empty hold window
.control
.include baseline.ctl
compose hold_mask values 0 0 0 0 0
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
