tap_mux picks, no codes
.control
.include baseline.ctl
unlet en_codes
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
