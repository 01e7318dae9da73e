tap_mux picks, the largest swing first
.control
.include baseline.ctl
let glitch_swings[0] = 0.06
let glitch_swings[3] = 0.01
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
