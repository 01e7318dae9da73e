tap_mux picks, a hold window shorter than the wave
.control
.include baseline.ctl
compose hold_mask values 1 1 1
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
