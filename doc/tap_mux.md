# Tap decoder and line gate

tap_mux holds the two pieces of logic that sit beside the delay line. The 3-to-7 thermometer decoder turns the tap code k = 4 tap2 + 2 tap1 + tap0 into seven enables, one for each cap_array tap pair, so that code k switches on exactly k pairs (the architecture, Delay line). The line input gate drives the first delay_cell with line_in = run AND (cal ? loop : sut), so that run low empties the line before calibration (the design review, finding 2) and cal chooses between the SUT and the loop from the cal inverter on the tap node (the architecture, Calibration loop).

## Design

The decoder inverts the three tap inputs once and then forms each enable in one static CMOS gate, whose output drives the gates of one pair's two switches. Every path from a tap input to an enable is therefore two gate levels deep.

| Enable | Function | Gate on the inverted taps |
|---|---|---|
| en0 | tap2 + tap1 + tap0 | NAND3 |
| en1 | tap2 + tap1 | NAND2 |
| en2 | tap2 + tap1 tap0 | OAI21 |
| en3 | tap2 | inverter |
| en4 | tap2 (tap1 + tap0) | AOI21 |
| en5 | tap2 tap1 | NOR2 |
| en6 | tap2 tap1 tap0 | NOR3 |

Series devices are widened by their stack depth (NMOS 1 um and PMOS 2 um a level), and the tap inverters are 3/6 um because tap2_b drives all seven gates.

The line gate is a select gate followed by an inverter that drives line_in. The select gate pulls select_b low through one of two mirrored branches, sut in series with pick_sut or loop in series with pick_loop, and pulls it high through sut in series with pick_loop or loop in series with pick_sut. The input device sits next to select_b in all four branches, so a sut edge and a loop edge see the same stack. pick_sut = run AND NOT cal and pick_loop = run AND cal come from a run inverter and two NOR2 gates. They are static during a measurement and stay out of the timing path. With run low both picks are low, both pull-down branches are off, and a small PMOS on run holds select_b high, so line_in is held low by the 8 um driver NMOS whatever sut, loop and cal do.

Every device is a single finger, 61 in all, of which 40 are in the decoder. The sizes are in the tap_mux dict of spec/primitives.tcl, and netlist/tap_mux.spice repeats them.

## Layout

layout/tap_mux.tcl places the devices on a 0.5 um column grid, NMOS in one row and PMOS in a row above it, with strips and gates on alternate columns and shared strips wherever two neighbours share a net. Both rows face a routing channel between them. The NMOS row hangs below it and the PMOS row stands above it, so every signal pin is on the channel side and only the vss and vdd strips grow with the device width, running out to the substrate ring and the n-well ring. A pin rises or falls on Metal2 in its own column to a Metal3 track, and the generator gives each net a track by a left-edge assignment that keeps apart two nets meeting in one column. The PMOS row sits inside a closed n-well ring, and one substrate ring encloses both rows. The ports are labelled on their Metal3 tracks and the supplies on the rings.

The cell is 58.5 um by 30.9 um (1813.6 um2 from LVS), with 24 routed nets on 6 tracks.

## Ports

| Port | Direction | Function |
|---|---|---|
| tap0, tap1, tap2 | input | tap code k = 4 tap2 + 2 tap1 + tap0 |
| en0 to en6 | output | en_j is high exactly when k > j; each drives one cap_array en |
| sut | input | signal under test |
| loop | input | output of the cal inverter on the tap node |
| run | input | low holds line_in low |
| cal | input | high selects loop, low selects sut |
| line_in | output | input of the first delay_cell |
| vdd, vss | supply | 1.2 V and ground |

## Truth table

| Code | tap2 tap1 tap0 | en6 en5 en4 en3 en2 en1 en0 |
|---|---|---|
| 0 | 0 0 0 | 0 0 0 0 0 0 0 |
| 1 | 0 0 1 | 0 0 0 0 0 0 1 |
| 2 | 0 1 0 | 0 0 0 0 0 1 1 |
| 3 | 0 1 1 | 0 0 0 0 1 1 1 |
| 4 | 1 0 0 | 0 0 0 1 1 1 1 |
| 5 | 1 0 1 | 0 0 1 1 1 1 1 |
| 6 | 1 1 0 | 0 1 1 1 1 1 1 |
| 7 | 1 1 1 | 1 1 1 1 1 1 1 |

| run | cal | line_in |
|---|---|---|
| 0 | either | 0 |
| 1 | 0 | sut |
| 1 | 1 | loop |

## Bench

bench/tap_mux.sp runs one 19.5 ns transient. Every enable carries a cap_array pair with both top plates at vdd, and line_in drives a delay_cell whose starving devices are fully on, so that its output swings fastest and its input carries the most Miller charge. A scratch run with the nominally biased stage of the delay_cell bench as the load moved the gate delay by less than 1 ps.

The tap inputs step through the codes 0 to 7, 7 to 0, 0 to 7 and 7 down to 0, one code a nanosecond, with 50 ps ramps. Until 13 ns run is low while cal, loop and sut walk a sequence of 25 states that takes every single-input edge from every state once, on the quarter nanoseconds between the tap changes. Then run rises, sut pulses with cal low, cal rises and loop pulses. The measured sut and loop edges have 100 ps ramps.

| Figure | Measured |
|---|---|
| wrong_outputs | enables at the wrong level at the end of each of the 17 codes: above 10 % of vdd where low is expected, below 90 % where high is expected |
| settle_ps | latest mid-supply crossing of a moving enable after the mid-point of its tap ramp, over the 16 code changes |
| glitch_pct | largest swing of an enable that a code change should leave alone, as a percentage of vdd |
| hold_high_v, hold_low_v | highest and lowest line_in voltage from the start to 12.95 ns, with run low |
| sut_rise_ps, sut_fall_ps | delay from sut to line_in, run high and cal low |
| loop_rise_ps, loop_fall_ps | delay from loop to line_in, run and cal high |
| gate_delay_ps | slowest of the four gate delays |
| path_diff_ps | larger of the rising and the falling difference between the sut and the loop path |

Every pick of a largest or smallest value is in bench/tap_mux_picks.ctl, which the deck includes in its control block. A failed level sample keeps mid-supply, which is wrong at either level, a failed crossing or gate delay keeps 1 s, and the picks print failing values (999 outputs, 1e6 ps, 1000 %, 9 V and -9 V) when an input vector is missing, short or out of range. `tclsh tests/tap_mux.test` runs the picks on the small decks in tests/cases/tap_mux.

## Limits

The rows are in signoff/primitives.limits.toml under Tap decoder and line input gate.

| Row | Figure | Limit | Reason |
|---|---|---|---|
| tap_decode | wrong_outputs | 0 | each code must switch on exactly its pairs |
| tap_settle | settle_ps | at most 250 ps | at the 4 ns SUT period a pair is quiet for about 1 ns between the edges of its two nodes, and the taps bench places each code change in that window (the architecture, CI time), so the decoder settles within a quarter of it |
| line_hold_high, line_hold_low | hold_high_v, hold_low_v | -0.1 to 0.1 V | run low must hold the line input low, and 0.1 V is under a tenth of the lowest supply |
| line_gate_delay | gate_delay_ps | at most 166 ps | the gate is in d_inv and in the clock path from sut and does not scale with the bias, so it stays under half of a 333 ps stage |

The four single delays, path_diff_ps and glitch_pct are printed rows without a limit.

## Results

The runs named build/dev/tap_mux.toml used a configuration outside the repository that held the three corners, the benches and the rows of this page as signoff/primitives.toml holds them, so `signoff sim signoff/primitives.toml tap_mux ...` with the same options runs the same decks on the same netlists. The whole-library run `signoff run signoff/primitives.toml` at commit 1c4835b, on 2026-12-23, gave the same row figures on the extracted netlists.

These figures come from

    make build/gds/tap_mux.gds
    signoff run build/dev/tap_mux.toml
    signoff sim build/dev/tap_mux.toml tap_mux --corner tt

(and `--corner slow`, `--corner fast`) run on 2026-12-23 on the extracted netlists of tap_mux, cap_array and delay_cell. DRC and LVS of tap_mux are clean in that run (61 devices and 17 ports match), and the extracted cell carries 191.5 fF of wiring capacitance.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| wrong_outputs | 0 | 0 | 0 | 0 |
| settle_ps | 119.1 | 187.7 | 81.4 | at most 250 |
| glitch_pct | 13.9 | 13.9 | 11.8 | printed |
| hold_high_v | 0.0035 | 0.0045 | 0.0032 | -0.1 to 0.1 |
| hold_low_v | -0.0037 | -0.0048 | -0.0032 | -0.1 to 0.1 |
| sut_rise_ps | 95.7 | 142.8 | 71.2 | printed |
| sut_fall_ps | 99.5 | 147.7 | 70.0 | printed |
| loop_rise_ps | 94.4 | 140.4 | 70.6 | printed |
| loop_fall_ps | 99.1 | 147.1 | 69.8 | printed |
| gate_delay_ps | 99.5 | 147.7 | 71.2 | at most 166 |
| path_diff_ps | 1.26 | 2.44 | 0.62 | printed |

Every row holds. The gate has 18 ps of margin at slow and the decoder 62 ps. The slowest enable at slow is en6 falling when the code goes from 7 to 6, since its single 1 um NMOS discharges the drain of the 6 um PMOS stack as well as the pair. The sut and loop paths differ by at most 2.4 ps, which the layout adds, since the hand-written netlist gives at most 0.17 ps. On the hand-written netlists (`--schematic`, same day) gate_delay_ps is 106.2 ps at tt, 154.9 ps at slow and 77.2 ps at fast, and settle_ps is 118.8, 182.4 and 83.2 ps.

A steady enable dips by up to 14 % of vdd when the three tap inputs change together, because the three tap inverters do not switch at the same instant. That is far from the switch's threshold, but in the tester the dip reaches a pair whose nodes may be moving.

On one thread ngspice takes 3.3 s at tt, 3.3 s at slow and 3.5 s at fast on the extracted netlists, with 80 extracted fingers (61 in tap_mux, 2 in each cap_array and 17 in the delay_cell). `signoff sim` adds about 2 s a corner for the extraction.

## Crossings

The bench was run once outside CI at the two crossings of the primitive benches, on the extracted netlists at commit 1c4835b on 2026-12-23, with

    signoff sim signoff/primitives.toml tap_mux --corner slow --at temp=-40
    signoff sim signoff/primitives.toml tap_mux --corner fast --at vdd=1.08 --at temp=125

| Figure | Slow and cold (ss, 1.08 V, -40 °C) | Fast and hot (ff, 1.08 V, 125 °C) | Row |
|---|---|---|---|
| wrong_outputs | 0 | 0 | 0 |
| settle_ps | 176.9 | 120.6 | at most 250 |
| glitch_pct | 15.7 | 12.0 | printed |
| hold_high_v | 0.0035 | 0.0040 | -0.1 to 0.1 |
| hold_low_v | -0.0038 | -0.0044 | -0.1 to 0.1 |
| gate_delay_ps | 152.6 | 100.3 | at most 166 |
| path_diff_ps | 2.80 | 1.19 | printed |

Every row holds at both crossings. The gate keeps 13 ps of margin when slow and cold, its smallest anywhere.

## Hand checks

### One code against the truth table

Code 5 sets tap2 and tap0, so the inverted taps are tap2_b = 0, tap1_b = 1 and tap0_b = 0. Then en0 = NAND3(0, 1, 0) = 1, en1 = NAND2(0, 1) = 1, en2 = NOT((1 + 0) 0) = 1, en3 = NOT 0 = 1, en4 = NOT(1 0 + 0) = 1, en5 = NOR2(0, 1) = 0 and en6 = NOR3(0, 1, 0) = 0, five enables as the truth table asks. The bench's samples at the end of code 5 (5.95 ns, tt, extracted) are 1.200, 1.200, 1.200, 1.200 and 1.200 V on en0 to en4 and 0.07 mV and 0.10 mV on en5 and en6.

### Second simulation at a 2 ps step

This run repeats the tt point on the extracted netlists on the same day:

    signoff sim build/dev/tap_mux.toml tap_mux --corner tt --at time_step=2e-12

| Figure | 10 ps step | 2 ps step |
|---|---|---|
| sut_rise_ps | 95.71 | 95.52 |
| sut_fall_ps | 99.46 | 99.65 |
| loop_rise_ps | 94.45 | 94.29 |
| loop_fall_ps | 99.10 | 99.28 |
| path_diff_ps | 1.26 | 1.23 |
| settle_ps | 119.12 | 119.49 |
| glitch_pct | 13.86 | 14.21 |
| hold_high_v | 0.00355 | 0.00349 |
| hold_low_v | -0.00366 | -0.00359 |

Every delay moves by at most 0.4 ps, and the rising and falling delays keep their order. The glitch figure is the peak of a short dip and moves by 0.35 points, since the coarser step samples the dip less finely.

A C V / (2 I) estimate of a gate delay was not made. Both stages of the gate switch while their inputs are still ramping (select_b takes 113 ps to fall and 169 ps to rise between 10 % and 90 % of vdd at slow, extracted), so a step-input estimate from the saturation current would fall well short of the simulated delay and could not catch a factor of 2.
