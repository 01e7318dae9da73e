tap_mux picks, no hold window
.control
.include baseline.ctl
unlet hold_mask
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
