# Delay line

delay_line is the line of the tester's central block: the line input gate, twelve current-starved stages, seven tap pairs, a six-bit fine array, the bias block with its five-bit trim DAC, the CLK buffer and the cal inverter. The comparator and its D buffer are not in it yet, so the block is signed off alone with `signoff run signoff/tester.toml`, where it stands as the top cell.

## Circuit

The line input gate of tap_mux passes sut when run = 1 and cal = 0, passes the loop when cal = 1, and holds n0 low when run = 0. Stage i of delay_cell drives node n_i from n_(i-1), and n12 is the tap node. Each stage node carries the stage's 5.4 um cap_cmim load (see Stage load). An inv_pair_cc on the tap node holds the first inverter of the CLK buffer on side a and the cal inverter on side b, so both load the tap node alike in every mode. A second inv_pair_cc holds the CLK buffer's second inverter, whose output is line, and the buffer that drives osc from the loop. line therefore rises a delay after sut rises. In sampling mode the cal inverter still drives loop. When the line is trimmed to the SUT period, the loop edge reaches the select gate just as the next SUT edge enters it, so the delay of each edge moves with the period before it and the tap steps near the trimmed point are uneven.

Tap pair k (cap_array, switched by en_k of the decoder) sits on nodes n_(k+1) and n_(k+2), one pair on each node pair from n1 to n8. The fine pairs (cap_fine, a 1.15 um unit with a 1.2 um switch, about 0.6 of a tap pair's step) sit on the eight node pairs from (n1, n2) to (n8, n9). Bits 5, 4 and 3 put four, two and one pairs on every node pair. Bits 2, 1 and 0 take node pairs 0, 2, 4 and 6, then 1 and 5, then 3, so no node pair carries two of the low bits. Every unit keeps its own switch. The group bench that the architecture asks for before units share a switch (section Delay line) was built with the cells cap_fine2 and cap_fine4, and a unit in a group switched 5 % to 8 % more charge than a separate pair's against at most 0.5 % (Fine unit groups), so no switch is shared.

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
    signoff run signoff/tester.toml -j 3

run on 2026-12-23 on the extracted netlist of delay_line with the 5.4 um stage load, on the tree of commit cda6f66, in the run that passed drc, lvs and pex (Layout). The run ended SIGNOFF FAIL only on the rows of later issues that signoff/pending lists.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| d0_min_ns | 2.009 | 2.623 | 1.673 | at most 3, and at most 2.7 at slow |
| d0_max_ns | 5.598 | 5.690 | 5.467 | at least 5, and at least 5.2 at fast |
| code_4ns | 4 | 6 | 3 | printed |
| d0_4ns_ns | 4.181 | 4.061 | 4.229 | printed |
| d0_4ns_next_ns | 3.954 | 3.907 | 3.943 | printed |
| lsb_4ns_ps | 227.5 | 154.0 | 285.9 | printed |
| code_5ns | 1 | 1 | 0 | printed |
| d0_5ns_ns | 5.122 | 5.271 | 5.467 | printed |
| d0_5ns_next_ns | 4.756 | 4.943 | 4.939 | printed |
| lsb_5ns_ps | 366.1 | 328.3 | 528.7 | printed |

Every row holds: trim_low and trim_high at the three corners, trim_low_margin with 2.9 % to spare at slow and trim_high_margin with 5.1 % at fast. Every pair bracketed its target without a shift, and at fast the 5 ns pair shares code 0 with the end, so that corner ran five transients.

The coarse LSB near 5 ns at fast, 529 ps, is far above the fine range of about 390 ps that the architecture plans (section Trim). The 5 ns point now lies at codes 0 and 1, where a DAC step is a ninth of the current. The coverage row of the fine-code issue will measure the fine range, and signoff/pending holds the figure.

The same bench on the hand-written netlists (`signoff sim build/dev/delay_line.toml trim --schematic --corner tt,slow,fast -j 3`, where build/dev/delay_line.toml is a private configuration outside the repository with the same bench and rows, same day, with the 5.4 um load) gave these figures. Without the extracted wiring the line is about 10 % faster, and d0 at code 0 falls just short of 5 ns there.

| Figure | tt | slow | fast |
|---|---|---|---|
| d0_min_ns | 1.777 | 2.285 | 1.499 |
| d0_max_ns | 4.956 | 4.981 | 4.912 |
| code_4ns, lsb_4ns_ps | 2, 276.6 | 3, 197.6 | 2, 303.5 |
| code_5ns, lsb_5ns_ps | 0, 426.3 | 0, 366.9 | 0, 469.2 |

Each transient log also holds one line a code, for example `trim: code 6 period 6.10712E-09 d3 4.05357E-09 d4 4.06924E-09 d0 4.0614E-09` at slow, which gives d_3, d_4 and the period used. d_4 exceeds d_3 at every code and corner, by 5.0 to 7.3 ps at code 31 and 27 to 49 ps at code 0. One more tap pair gives part of it, and the bias drift over the two periods between the edges gives the rest (see Bias settling).

### Stage load

The stage load was first the 7.4 um square that the primitives were designed with, and on the extracted block it missed trim_low at slow. Each interior node of the line carries two columns of pair cells: two tap units and about sixteen fine units off, 4.2 fF of strap coupling to each neighbour node and 3.8 fF to vss from each column, beyond the cells' own wiring (node n4 of the extracted block). That is about a third more than the stage alone. The load was made smaller until both ends of the range kept their margin, each step rebuilt and run with `make` and `signoff run signoff/tester.toml` on the extracted block, on 2026-12-23.

| Stage load | d0_min_ns at slow | d0_max_ns at fast | pair step at tt, slow, fast |
|---|---|---|---|
| 7.4 um, 83 fF | 3.335 | 6.921 | not run with columns |
| 6.0 um, 55 fF | 2.812 | 5.855 | 8.61, 9.04, 7.89 ps |
| 5.4 um, 45 fF | 2.623 | 5.467 | 9.25, 9.76, 8.41 ps |

The pair step is that of the cap_array bench with every node loaded by the column model (Primitive benches, cap_array bench). At 6.0 um the columns' wiring was estimated as 3.7 fF to vss, against the 3.8 fF of the final model. With the block's loads the step at a given d0 is about a third smaller than on a bare stage, so the smaller load also brings the tap step r back towards the 10 ps that the specification's tap row centres on. The hand-written block at one code and one corner was used to choose the size: a 5.7 um load gave 2.373 ns at slow and code 31 and 5.082 ns at fast and code 0, and 5.4 um gave 2.281 and 4.885 ns (scratch decks build/dev/exp, not committed).

Other ways to shorten code 31 at slow were tried on the hand-written block at the same two points. A DAC with every bit 1.5 times wider gave 2.787 ns at slow and left code 0 at fast unchanged, but it widens every coarse step by half. Wider input devices (1.5 times) made code 31 slower, 3.096 ns, through their gate load, and narrower ones (0.75 times) too, 3.072 ns, through their drive. Starving devices 1.5 times wider with the bias diodes scaled alike gave 2.660 ns and 5.527 ns, about the same as a smaller load, for two more fingers a stage. A PMOS finger wider than 16 um is not usable in this kit's model: at tt and 0.6 V of gate drive a 24 um finger carries 2.57 uA/um and a 32 um finger 1.03 uA/um, against 6.16 uA/um for a 16 um finger.

### Bias settling

The bias lines settle far more slowly than the architecture's time constant of about 3 ns. Long scratch transients at one code on the hand-written netlists with the 7.4 um stage load (build/dev/trim/long_c0.sp and long_c31.sp, not committed, 200 ns with the same 10 ps cap and periods of 8.5 ns at code 0 and 4.5 ns at code 31, same day) gave these delays of tap code 3 at the edge nearest to the bench's measured one and after about 170 ns, when the drift had all but stopped.

| Corner and code | At 20 ns (ns) | After 170 ns (ns) | Short by | Time constant |
|---|---|---|---|---|
| tt, code 0 | 6.5125 | 6.6011 | 89 ps, 1.3 % | about 30 ns |
| slow, code 0 | 6.6436 | 6.6953 | 52 ps, 0.8 % | about 38 ns |
| fast, code 0 | 6.2946 | 6.4146 | 120 ps, 1.9 % | about 24 ns |
| tt, code 31 | 2.3166 | 2.3192 | 2.6 ps, 0.1 % | about 14 ns |
| slow, code 31 | 3.0026 | 3.0036 | 1.0 ps, 0.03 % | about 13 ns |

The delay after the operating point first falls (the first edge is 55 ps slower than the second at code 0, as the floating plates settle) and then rises as vbp and vbn drift by about 2 mV under the line's switching. Waiting 20 ns instead of four edges removes about a fifth of the drift at code 0. The printed d0_max_ns is therefore about 0.8 to 1.9 % below the value that a running SUT would see, which errs on the safe side of trim_high, and d0_min_ns is at most 0.1 % low, less than the 2.9 % that trim_low_margin keeps at slow. These runs were not repeated with the 5.4 um load. The two codes of a step drift by about the same share, so a step is low by about the same share as its d0.

## Hand check

At tt and code 0 the line is twelve stages that each charge their node to vdd/2 with the starving current, six through the PMOS starving devices and six through the NMOS ones. The currents are those of the bias_rppd bench at code 0 on the extracted netlists (Bias and trim DAC, Results), 198.5 uA for the NMOS and 174.9 uA for the PMOS replica.

| Part of the node capacitance | Estimate |
|---|---|
| cap_cmim 5.4 by 5.4 um at 1.5 fF/um2, with 0.04 fF/um of perimeter | 45 fF |
| next stage's input gates, 24 um at 0.13 um and 15.4 fF/um2, two thirds of it during the edge, with overlap | 40 fF |
| own input drains and their gate-drain overlap, counted twice | 25 fF |
| off-state tap and fine units, 14 units of about 1.3 fF and 126 of about 1.0 fF over 12 nodes | 12 fF |
| C_node of the hand-written netlist | 122 fF |
| extracted wiring, the mean of the capacitors on n1 to n12 in the extracted netlist | 29 fF |
| C_node of the extracted line | 151 fF |

d0 = 12 C_node (vdd / 2) (1 / I_n + 1 / I_p) / 2, with (1 / I_n + 1 / I_p) / 2 = 5,378 /A.

| Netlist | Hand d0 | Bench d0_max_ns |
|---|---|---|
| hand-written | 12 x 122 fF x 0.6 V x 5,378 /A = 4.72 ns | 4.956 ns |
| extracted | 12 x 151 fF x 0.6 V x 5,378 /A = 5.84 ns | 5.598 ns |

The estimate leaves out the line gate and the CLK buffer, about 0.2 ns, and the share of the gate capacitance is a guess, so it holds d0 to about 5 %. At code 31 the same estimate gives 1.23 ns against 1.777 ns on the hand-written netlists. The bias current does not set the rest, which is why the code law carries an offset.

The coarse step follows from the same estimate with I proportional to 9 + code. On the extracted line from code 4 to 5 it is 5.84 ns x 9 x (1/13 - 1/14) = 289 ps against 227.5 ps from the bench, and it is positive, as the bench's is. The bench's step is smaller because the DAC's range is compressed (I(31) / I(0) of the replicas is 3.62 and 4.09, against 40 / 9).

The extracted tt run was repeated at a 2 ps cap as the second simulation:

    signoff sim build/dev/delay_line_ext.toml trim --corner tt --at time_step=2e-12

with build/dev/delay_line_ext.toml, a private configuration that holds the same bench and rows as signoff/tester.toml, gave these figures.

| Figure | 10 ps cap | 2 ps cap |
|---|---|---|
| d0_min_ns | 2.00931 | 2.00884 |
| d0_max_ns | 5.59807 | 5.59802 |
| lsb_4ns_ps | 227.53 | 227.48 |
| lsb_5ns_ps | 366.07 | 366.07 |

The run was made on 2026-12-23 with the 5.4 um load. Both caps chose the same codes. At the 10 ps cap the steps lie within 0.05 ps of the 2 ps run, and d0 within 0.47 ps, which is 0.02 % of a nanosecond figure. With the 7.4 um load the same comparison gave 0.12 ps and 0.42 ps. On the hand-written netlists with the 7.4 um load a 20 ps cap moved lsb_5ns_ps by 0.5 ps against a 2 ps cap (318.12 against 318.63 ps), so the bench keeps the 10 ps cap.

A scratch probe on the hand-written netlists with the 7.4 um load (build/dev/trim/edges.sp, not committed, same day) compared the tap change with a run held at tap code 4 from the start, on the same edges, at codes 31 and 0. On the second rising edge after the change d_4 agreed within 0.14 ps at tt, 0.07 ps at slow and 0.24 ps at fast. On the first it was off by up to 0.44 ps, as the architecture (section CI time) found for the taps bench.

## Bench time

Each transient is 34 to 47 ns long, about 200 to 230 ns a corner. ngspice reported these analysis times on the extracted netlist with 343 MOS fingers, in the run of Results, while the primitives' run shared the 8-core machine.

| Netlist | tt | slow | fast |
|---|---|---|---|
| extracted, 5.4 um load | 112 s | 114 s | 101 s, five transients |
| extracted, 7.4 um load, one thread alone | 120 s | 133 s, seven transients | 130 s, seven transients |
| hand-written, 7.4 um load, one thread alone | 116 s | 111 s | 107 s |

The extracted tt run at a 2 ps cap took 545 s. The bench is about twice its aim of well under a minute a corner, and takes about 5.5 minutes of one core for three corners out of the 8 minutes on 2 cores that it shares with cal, power, sense and the fine-code rows.

| Change | Saving | Cost in accuracy |
|---|---|---|
| start measuring after four edges instead of at 20 ns | about 16 % | about 20 ps more drift at code 0 |
| take d_4 on the first rising edge after the change | about 17 % | up to 0.44 ps on d_4 |
| a 20 ps cap | about 50 % | 0.5 ps on lsb_5ns_ps, beyond the rule of the architecture (section Verification) |

None of these is taken in the bench as it stands. The savings were estimated with the 7.4 um load.
