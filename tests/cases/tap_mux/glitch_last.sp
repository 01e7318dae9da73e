tap_mux picks, the largest swing last
.control
.include baseline.ctl
let glitch_swings[11] = 0.06
let glitch_swings[3] = 0.01
.include ../../../bench/tap_mux_picks.ctl
.endc
.end
