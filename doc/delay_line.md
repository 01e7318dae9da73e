# Delay line

delay_line is the line of the tester's central block: the line input gate, twelve current-starved stages, seven tap pairs, a six-bit fine array, the bias block with its five-bit trim DAC, the CLK buffer and the cal inverter. The comparator and its D buffer are not in it yet, so the block is signed off alone with `signoff run signoff/tester.toml`, where it stands as the top cell.

## Circuit

The line input gate of tap_mux passes sut when run = 1 and cal = 0, passes the loop when cal = 1, and holds n0 low when run = 0. Stage i of delay_cell drives node n_i from n_(i-1), and n12 is the tap node. An inv_pair_cc on the tap node holds the first inverter of the CLK buffer on side a and the cal inverter on side b, so both load the tap node alike in every mode. A second inv_pair_cc holds the CLK buffer's second inverter, whose output is line, and the buffer that drives osc from the loop. line therefore rises a delay after sut rises.

Tap pair k (cap_array, switched by en_k of the decoder) sits on nodes n_(k+1) and n_(k+2), one pair on each node pair from n1 to n8. The fine pairs (cap_fine, a 1.15 um unit with a 1.2 um switch, about 0.6 of a tap pair's step) sit on the eight node pairs from (n1, n2) to (n8, n9). Bits 5, 4 and 3 put four, two and one pairs on every node pair. Bits 2, 1 and 0 take node pairs 0, 2, 4 and 6, then 1 and 5, then 3, so no node pair carries two of the low bits. Every unit keeps its own switch, so no switch is shared and the cap_array group bench of the architecture (section Delay line) is not needed yet.

spec/tester.tcl holds the block dict, the one source of these numbers for the generator. netlist/delay_line.spice is written by hand and includes the primitives' netlists, and tests/blockcheck.test compares the two and checks the dict's own rules.

## Ports

| Port | Direction | Function |
|---|---|---|
| sut | input | signal under test |
| run | input | 0 holds the line input low |
| cal | input | 1 closes the loop through the cal inverter |
| tap0, tap1, tap2 | input | tap code k = 4 tap2 + 2 tap1 + tap0 switches on k tap pairs |
| trim0 to trim4 | input | coarse trim, code 0 is the slowest |
| fine0 to fine5 | input | fine code, binary weighted in fine pairs |
| line | output | CLK buffer output, later the comparator's CLK |
| osc | output | buffered loop, for a frequency counter |
| vdd, vss | supply | 1.2 V and ground |

The labels sit on metal in the top cell: the mux inputs on Metal4 above the mux, trim0 to trim4 on Metal4 below the bias block, the fine bits at the top left of the unit array, line on Metal3 right of the buffers, osc on Metal4 below them, and vdd and vss on the first stage's rings.

## Layout

layout/delay_line.tcl places every primitive as a subcell and reads their ports and extents from their built .mag files. The twelve stages abut in one row at the unit-pair pitch of 17.60 um, so in, out, vbn, vbp, vdd and vss join across the cell edges. The node-pair columns stand above the row, centred on the edge between their two stages, and each column stacks its pair cells with their rings abutted: the tap pair at the bottom, then four rows of bit 5, two of bit 4, one of bit 3, and at the top a row of the three low bits, drawn upside down so that their en lands face a channel above the array. Two TopMetal1 straps run up each column over the units' top plates, one for each node, and join the stage's load plate through a TopMetal1 bar, so every node reaches its units without a via. Each fine row has one Metal3 en line that runs to its bit's Metal4 spine at the left, and each tap pair drops its en on Metal2 to a Metal3 track in a channel between the stages and the array, where the decoder's enables and line_in run.

tap_mux stands above the last stages, its ring abutting the array's last column. The buffers sit right of the last stage, in line with its out. bias_rppd stands at the left end, and vbn and vbp reach the stages' rails through a 6 um channel at the left of the first stage. Every MOS device sits in its primitive's own guard ring, which `make check-rings` checks on the whole block.

The stages sit in one row, not in the two rows of the architecture (section Layout), so that every node pair, including n6 and n7, has the same column and the same wiring. Folding the row so that the first and last stages sit near the comparator is open in signoff/pending.

| Figure | Value |
|---|---|
| Bounding box | 335.6 um by 133.7 um |
| Area from LVS | 44,870 um2 |
| Extracted MOS fingers | 343 |
| Extracted cap_cmim | 294 |

The fingers are 72 in the stages (6 each), 14 in the tap pairs, 126 in the fine pairs, 30 in the bias block, 61 in tap_mux and 40 in the two buffers. The architecture (section CI time) plans about 220 for the line with its DAC and decoder, and the fine switches, one for each unit, are the largest part; merging them is open in signoff/pending. The area is above the specification's stretch bound of 30,000 um2 for the whole tester, and the bias block's 8 pF of decoupling alone takes about 10,800 um2.

These figures come from `make` then `signoff run signoff/tester.toml` on 2026-12-23, which passed drc, lvs and pex on delay_line.

## Trim bench

bench/trim.sp measures how far the coarse trim reaches and how large one coarse step is near the 4 ns and 5 ns SUT periods. It drives delay_line in sampling mode (run at vdd, cal at vss) with fine code 0, and d_k is the delay from sut rising through vdd/2 to line rising through vdd/2 at tap code k. Every figure takes d0 = (d_3 + d_4) / 2.

| Figure | Meaning | Failing value |
|---|---|---|
| d0_min_ns | d0 at trim code 31 | 1e6 |
| d0_max_ns | d0 at trim code 0 | 0 |
| code_4ns | first code of the pair that brackets 4 ns, or of the nearest pair measured | -1 |
| d0_4ns_ns, d0_4ns_next_ns | d0 at code_4ns and at the next code | -1 |
| lsb_4ns_ps | d0 at code_4ns less d0 at the next code | 1e6 |
| code_5ns, d0_5ns_ns, d0_5ns_next_ns, lsb_5ns_ps | the same near 5 ns | -1 or 1e6 |

| Row | Figure | Limit | Corners |
|---|---|---|---|
| trim_low (specification) | d0_min_ns | at most 3 ns | tt, slow, fast |
| trim_high (specification) | d0_max_ns | at least 5 ns | tt, slow, fast |
| trim_low_margin (project) | d0_min_ns | at most 2.7 ns | slow |
| trim_high_margin (project) | d0_max_ns | at least 5.2 ns | fast |

The two project rows are the margins of the architecture (section Trim) and the design review (findings 1 and 11). The line is slowest at slow and fastest at fast, so each margin row is held only at the corner where its end of the range is tightest.

### One transient a code

Each trim code gets its own transient from a fresh operating point, so a code change never waits for the bias lines. The transient does this:

1. It sets the five trim sources and the tap code 3.
2. It drives sut with a 50 % pulse of period P and places a rising edge 20 ns after the operating point, with at least four input edges before it. That edge gives d_3.
3. It changes the tap code to 4 with 50 ps ramps 0.4 ns before the next rising edge. The line then holds no edge near tap pair 3 (nodes n4 and n5), because with P at least 1.5 ns longer than d the previous falling edge has left node n6 and the next rising edge has not reached node n4.
4. It takes d_4 on the second rising edge after the change, as the architecture (section CI time) asks for the taps bench.

The edge that the bench takes at line is found by its count from the start. The nth rising crossing of line is paired with the nth rising crossing of sut, which holds because line starts low and the line passes every edge. bench/trim_edges.ctl accepts a transient only when line starts below vdd/2 and both delays are positive and at least 1.5 ns shorter than P, so the line never holds two rising edges and the window of step 3 holds. A delay that leaves less margin makes the bench run the code once more with P 2 ns longer than that delay, and a second miss leaves the code failed.

| Code | Period P |
|---|---|
| 31 | 5 ns |
| 0 | 9.5 ns |
| every code chosen by the law or by a shift | the law's d0 plus 2 ns |

A code that an earlier transient has measured is reused, so a 5 ns pair that lands on code 0 costs one transient. The bench runs six transients a corner, or seven where a pair is shifted.

### Choosing the codes

bench/trim_picks.ctl fits d0 = a + K / (9 + code) through the two ends. The DAC's current is its base of nine units plus the code (Bias and trim DAC), and a is the part of d0 that the bias current does not set (the line gate, the CLK buffer and the intrinsic delay of each stage). It then takes the highest code whose law d0 is at or above the target, clamped to 0 and 30, and the bench measures that code and the next one. The law with a = 0, d0 inversely proportional to a current linear in the code, chooses code 10 at tt on the hand-written netlists, while 4 ns lies between codes 7 and 8. The law with the offset matches the four middle codes that the bench measured there within 0.7 %.

That can still miss by one code near a code boundary, so bench/trim_shift.ctl checks each pair against its target. Where d0 at the law's code is already below the target, the bench measures the code below, and where d0 at the next code is still at or above the target, it measures the code above. bench/trim_figures.ctl then takes the pair that the extra code forms with the law's pair. The bench shifts a pair at most once. On the extracted line the shift was needed twice: at slow the law's code 16 gave 3.975 ns, so code 15 was added, and at fast the law's code 4 gave 4.995 ns near 5 ns, so code 3 was added.

A code pair that is not a code and the next one, or a step that does not shorten d0, leaves lsb at 1e6 ps, since no fine range covers a step of the wrong sense. Ends that are missing, out of order, not a number or longer than 1 us leave the codes at -1, and then the steps fail.

### Results

These figures come from

    make
    signoff run signoff/tester.toml

run on 2026-12-23 on the extracted netlist of delay_line, in the run that passed drc, lvs and pex (Layout) and ended SIGNOFF OPEN with trim_low and trim_low_margin missed at slow.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| d0_min_ns | 2.552 | 3.335 | 2.104 | at most 3, and at most 2.7 at slow |
| d0_max_ns | 7.207 | 7.389 | 6.921 | at least 5, and at least 5.2 at fast |
| code_4ns | 10 | 15 | 7 | printed |
| d0_4ns_ns | 4.064 | 4.051 | 4.201 | printed |
| d0_4ns_next_ns | 3.920 | 3.975 | 3.989 | printed |
| lsb_4ns_ps | 143.9 | 75.6 | 211.1 | printed |
| code_5ns | 5 | 7 | 3 | printed |
| d0_5ns_ns | 5.078 | 5.037 | 5.358 | printed |
| d0_5ns_next_ns | 4.825 | 4.864 | 4.995 | printed |
| lsb_5ns_ps | 253.2 | 173.7 | 363.3 | printed |

trim_low and trim_low_margin are missed at slow, where code 31 gives 3.335 ns. The bias_rppd line estimate of 2.553 ns at slow (Bias and trim DAC) has no tap or fine load and no wiring of the block. On the hand-written netlists the off-state loads of the 7 tap pairs and 63 fine pairs alone give 3.007 ns, and the extraction adds about 29 fF of wiring to each stage node (37 fF on nodes n2 to n8). Every other row holds. The coarse LSB near 5 ns at fast, 363 ps, leaves 7 % to the fine range of about 390 ps that the architecture plans (section Trim).

The same bench on the hand-written netlists (`signoff sim build/dev/delay_line.toml trim --schematic --corner tt,slow,fast`, where build/dev/delay_line.toml is a private configuration outside the repository with the same bench and rows, same day, netlists as they stood after their last change at 09:50) gave these figures, every pair bracketing its target without a shift.

| Figure | tt | slow | fast |
|---|---|---|---|
| d0_min_ns | 2.310 | 3.007 | 1.925 |
| d0_max_ns | 6.552 | 6.668 | 6.350 |
| code_4ns, lsb_4ns_ps | 7, 187.1 | 11, 98.2 | 6, 216.9 |
| code_5ns, lsb_5ns_ps | 3, 318.6 | 4, 244.2 | 2, 395.3 |

Each transient log also holds one line a code, for example `trim: code 15 period 6.11962E-09 d3 4.04522E-09 d4 4.05649E-09 d0 4.05085E-09`, which gives d_3, d_4 and the period used. d_4 exceeds d_3 at every code and corner, by 5.8 to 7.8 ps at code 31 and 35 to 70 ps at code 0. One more tap pair gives part of it, and the bias drift over the two periods between the edges gives the rest (38 ps of the 54 ps at tt and code 0 on the hand-written netlists, see below).

### Bias settling

The bias lines settle far more slowly than the architecture's time constant of about 3 ns. Long scratch transients at one code on the hand-written netlists (build/dev/trim/long_c0.sp and long_c31.sp, not committed, 200 ns with the same 10 ps cap and periods of 8.5 ns at code 0 and 4.5 ns at code 31, same day) gave these delays of tap code 3 at the edge nearest to the bench's measured one and after about 170 ns, when the drift had all but stopped.

| Corner and code | At 20 ns (ns) | After 170 ns (ns) | Short by | Time constant |
|---|---|---|---|---|
| tt, code 0 | 6.5125 | 6.6011 | 89 ps, 1.3 % | about 30 ns |
| slow, code 0 | 6.6436 | 6.6953 | 52 ps, 0.8 % | about 38 ns |
| fast, code 0 | 6.2946 | 6.4146 | 120 ps, 1.9 % | about 24 ns |
| tt, code 31 | 2.3166 | 2.3192 | 2.6 ps, 0.1 % | about 14 ns |
| slow, code 31 | 3.0026 | 3.0036 | 1.0 ps, 0.03 % | about 13 ns |

The delay after the operating point first falls (the first edge is 55 ps slower than the second at code 0, as the floating plates settle) and then rises as vbp and vbn drift by about 2 mV under the line's switching. Waiting 20 ns instead of four edges removes about a fifth of the drift at code 0. The printed d0_max_ns is therefore about 0.8 to 1.9 % below the value that a running SUT would see, which errs on the safe side of trim_high, and d0_min_ns is at most 0.1 % low, so the miss of trim_low at slow stands. The two codes of a step drift by about the same share, so a step is low by about the same share as its d0.

## Hand check

At tt and code 0 the line is twelve stages that each charge their node to vdd/2 with the starving current, six through the PMOS starving devices and six through the NMOS ones. The currents are those of the bias_rppd bench at code 0 on the extracted netlists (Bias and trim DAC, Results), 198.5 uA for the NMOS and 174.9 uA for the PMOS replica.

| Part of the node capacitance | Estimate |
|---|---|
| cap_cmim 7.4 by 7.4 um at 1.5 fF/um2, with 0.04 fF/um of perimeter | 83 fF |
| next stage's input gates, 24 um at 0.13 um and 15.4 fF/um2, two thirds of it during the edge, with overlap | 40 fF |
| own input drains and their gate-drain overlap, counted twice | 25 fF |
| off-state tap and fine units, 14 units of about 1.3 fF and 126 of about 1.0 fF over 12 nodes | 12 fF |
| C_node of the hand-written netlist | 160 fF |
| extracted wiring, the mean of the capacitors on n1 to n12 in the extracted netlist | 29 fF |
| C_node of the extracted line | 189 fF |

d0 = 12 C_node (vdd / 2) (1 / I_n + 1 / I_p) / 2, with (1 / I_n + 1 / I_p) / 2 = 5,378 /A.

| Netlist | Hand d0 | Bench d0_max_ns |
|---|---|---|
| hand-written | 12 x 160 fF x 0.6 V x 5,378 /A = 6.20 ns | 6.552 ns |
| extracted | 12 x 189 fF x 0.6 V x 5,378 /A = 7.32 ns | 7.207 ns |

The estimate leaves out the line gate and the CLK buffer, about 0.2 ns, and the share of the gate capacitance is a guess, so it holds d0 to about 5 %. At code 31 the same estimate gives 1.61 ns against 2.310 ns on the hand-written netlists. The bias current does not set the rest, which is why the code law carries an offset.

The coarse step follows from the same estimate with I proportional to 9 + code. On the extracted line near code 10 it is 7.32 ns x 9 x (1/19 - 1/20) = 173 ps against 143.9 ps from the bench, and it is positive, as the bench's is. The bench's step is smaller because the DAC's range is compressed (I(31) / I(0) of the replicas is 3.62 and 4.09, against 40 / 9).

The extracted tt run was repeated at a 2 ps cap as the second simulation:

    signoff sim build/dev/delay_line_ext.toml trim --corner tt --at time_step=2e-12

with build/dev/delay_line_ext.toml, a private configuration that holds the same bench and rows as signoff/tester.toml, gave these figures.

| Figure | 10 ps cap | 2 ps cap |
|---|---|---|
| d0_min_ns | 2.55221 | 2.55179 |
| d0_max_ns | 7.20741 | 7.20736 |
| lsb_4ns_ps | 143.95 | 143.92 |
| lsb_5ns_ps | 253.24 | 253.36 |

Both caps chose the same codes. At the 10 ps cap the steps lie within 0.12 ps of the 2 ps run, and d0 within 0.42 ps, which is 0.02 % of a nanosecond figure. On the hand-written netlists a 20 ps cap moved lsb_5ns_ps by 0.5 ps against a 2 ps cap (318.12 against 318.63 ps), so the bench keeps the 10 ps cap.

A scratch probe on the hand-written netlists (build/dev/trim/edges.sp, not committed, same day) compared the tap change with a run held at tap code 4 from the start, on the same edges, at codes 31 and 0. On the second rising edge after the change d_4 agreed within 0.14 ps at tt, 0.07 ps at slow and 0.24 ps at fast. On the first it was off by up to 0.44 ps, as the architecture (section CI time) found for the taps bench.

## Bench time

Each transient is 34 to 47 ns long, about 230 to 280 ns a corner. On one thread ngspice took these times.

| Netlist | tt | slow | fast |
|---|---|---|---|
| extracted, 343 MOS fingers | 120 s | 133 s, seven transients | 130 s, seven transients |
| hand-written | 116 s | 111 s | 107 s |

The extracted tt run at a 2 ps cap took 546 s. The bench is more than twice its aim of well under a minute a corner, and takes about 6.5 minutes of one core for three corners out of the 8 minutes on 2 cores that it shares with cal, power, sense and the fine-code rows.

| Change | Saving | Cost in accuracy |
|---|---|---|
| start measuring after four edges instead of at 20 ns | about 16 % | about 20 ps more drift at code 0 |
| take d_4 on the first rising edge after the change | about 17 % | up to 0.44 ps on d_4 |
| a 20 ps cap | about 50 % | 0.5 ps on lsb_5ns_ps, beyond the rule of the architecture (section Verification) |

None of these is taken in the bench as it stands.
