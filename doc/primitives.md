# Primitive benches

The delay line is built from two primitives that you can bench on their own. delay_cell is one inverting current-starved stage with its fixed 5.4 um cap_cmim load, and cap_array is one unit-load pair, two cap_cmim units whose bottom plates an NMOS switch each connects to vss. Two ngspice decks in bench/ measure them, and signoff/primitives.toml holds their rows at tt, slow and fast.

## delay_cell layout

delay_cell is drawn as six MOS fingers, and Magic extracts it as six MOS devices and the load. The earlier drawing had 4 um fingers and extracted to 17, and the time of every transient grows with the extracted finger count (the architecture, section CI time). The gate resistance of a 16 um finger is negligible against a 600 ps edge.

| Device | W/L (um) | Fingers | Placement |
|---|---|---|---|
| starve_p | 32/0.30 | 2 of 16 um | vertical, np between the gates and vdd outside, gates joined above the island to vbp |
| input_p | 16/0.13 | 2 of 8 um | vertical, beside starve_p with the tops aligned, out between the gates and np outside, gates joined above the island to in |
| input_n | 8/0.13 | 1 of 8 um | horizontal, out below the gate and nn above, gate contacted at its left end |
| starve_n | 12/0.30 | 1 of 12 um | horizontal above input_n, nn below the gate and vss above, gate contacted at its right end |
| load | cap_cmim, 5.4 um square | | at the top of the cell, over the NMOS |

The PMOS islands sit in an n-well ring in the lower part of the cell and the two NMOS columns in a p+ substrate ring above it. The load's Metal5 bottom plate is tied to vss through via stacks on the top side of the substrate ring, and out reaches the TopMetal1 top plate through a TopVia1 right of the plate.

The cell is 17.60 um wide, the pitch in its dict and the width of cap_array, and 24.30 um tall. It covers 428 um2, against 197 um2 for the earlier cell, because the 16 um PMOS fingers set its height. The generator refuses any layout that does not come out exactly one pitch wide about x = 0.

### Abutment

Two cells placed one pitch apart connect with no wiring added, since every net that crosses the cell reaches both side edges at the same height.

| Net | Layer | Height in the cell (um) |
|---|---|---|
| in | Metal2, 0.30 um wide, from the left edge | centred at y = 19.77 |
| out | Metal2, 0.30 um wide, to the right edge | centred at y = 19.77 |
| vbp | Metal3 rail, 0.30 um wide, across the cell | centred at y = 17.94 |
| vbn | Metal3 rail, 0.30 um wide, across the cell | centred at y = 22.69 |
| vdd | Metal1 of the n-well ring, across the cell | 0.31 to 0.93 and 18.59 to 19.21 |
| vss | Metal1 of the substrate ring, across the cell | 20.02 to 20.64 and 23.68 to 24.30 |

Both rings stop 0.31 um inside the side edges and only their Metal1 runs out to the edges, so the contact rows of two abutted rings stay 0.76 um apart.

The top plate is the TopMetal1 rectangle from x = -2.70 to 2.70 and y = 17.65 to 23.05. A TopMetal1 tab 1.64 um tall joins it to the TopVia1 of out and reaches x = 4.78 between y = 20.47 and 22.11. The cell holds no other TopMetal1, TopVia1, TopVia2 or TopMetal2, and no Metal5 outside x = -3.30 to 4.46, so a block can widen the plate's TopMetal1 and run straps from it to the top edge.

The load was 7.4 um square until the delay line was laid out whole. The line's columns of tap and fine pairs and their straps add about a third to every stage node, which made trim code 31 at slow 3.335 ns against at most 3 ns and put the tap step well below 10 ps. The 5.4 um load gives the node back about the capacitance that the architecture budgets (section Delay line, Budgets), with the block's loads counted (Delay line, Results).

A row of three cells at the pitch, with a three-stage netlist, passed the kit's DRC deck and LVS (15 devices and 6 ports) in a private signoff configuration on 2026-12-23, and Magic's full DRC found no error in it.

## delay_cell bench

bench/delay_cell.sp drives two chains from one pulse source with 300 ps edges and a 6 ns period. Each chain starts with a shaping stage and ends with a load stage, so every measured stage sees a real edge and a real load.

| Figure | Chain | Measured |
|---|---|---|
| line_full_ns | twelve stages with vbn at vdd and vbp at 0 | delay from the line input to the twelfth stage, the slower of the two edges |
| stage_ps | five stages at a nominal bias | delay of the fourth stage, mean of its rising and falling input |

The nominal bias comes from one ideal 172 uA reference current into diode-connected devices of the two starving devices' sizes, with 4 pF on each bias line. The current stays the same at every corner, so stage_ps shows how far a fixed bias moves the stage. Both figures are taken on the fifth and sixth edges, after four preconditioning edges.

The diodes are drawn with 4 um fingers, as the cell was before its redraw, and the model's current per um depends on the finger width. In a scratch DC operating point at tt on the extracted cell (build/dev/exp/dcop.sp, not committed, 2026-12-23), with the bench's bias and the drains at 0.6 V, the cell's starve_n (one 12 um finger) carries 236.3 uA and its starve_p (two 16 um fingers) 166.5 uA, 1.37 and 0.97 times the reference current, so the falling output edge is faster than the rising one. The reference current was 286 uA with the 7.4 um load and is 172 uA with the 5.4 um load, so that stage_ps stays near 333 ps at tt.

### Hand check of the stage delay

An edge of a stage takes about C_node (V/2) / I, where I is the current of the starving device that drives it. These values are for tt and the extracted cell.

| Quantity | Value | Source |
|---|---|---|
| MIM of the load | 44.6 fF | 1.5 fF/um2 area and 0.04 fF/um sidewall |
| wiring on out | 8.8 fF | extracted, every coupling of out summed |
| next stage's input gates | 52.5 fF | 2.08 um2 of PMOS at 17.5 fF/um2 (toxo 1.97 nm) and 1.04 um2 of NMOS at 15.4 fF/um2 (toxo 2.24 nm) |
| drain junctions on out | about 7 fF | 5.76 um2 at cjorbot near 1 fF/um2 and zero bias, with their edges |
| C_node | about 113 fF | |
| current of starve_n and starve_p | 236.3 uA and 166.5 uA | DC operating point of the bench's bias, drains at 0.6 V |
| falling output, hand and bench (stage_rise) | 287 ps and 314.4 ps | |
| rising output, hand and bench (stage_fall) | 407 ps and 344.8 ps | |

The hand values take the current as constant through the edge and the gates at their full oxide capacitance, and they fall 9 % short and 18 % over. A factor of 2 in the capacitance or the current would put them 50 % or more apart, and exchanged edges would make the bench's rising output the faster one.

The 2 ps repeat of the tt point, `signoff sim build/dev/delay_cell.toml delay_cell --corner tt --at time_step=2e-12` on 2026-12-23, gave 0.8119 ns for line_full_ns and 329.41 ps for stage_ps with the 5.4 um load, against 0.8131 ns and 329.57 ps at the 10 ps cap.

## cap_array bench

bench/cap_array.sp builds two lines of a shaping stage, six stages and a load stage. Each line carries one cap_array on its nodes 2 and 3. The pair of one line has en at vdd and the pair of the other has en at 0, so one transient gives the step as the difference of their arrival times at node 6. Edges are named by node 0, the line input.

Every node pair of both lines from node 0 to node 6 also carries the load of one column of delay_line with every unit off, the subcircuit column_load of bench/column_load.sp. It holds the column's tap pair, eight fine pairs (the block's mean is 7.875) and the wiring that the extracted block adds beyond the cells' own: 4.2 fF between the two nodes and 3.8 fF from each node to vss, taken from node n4 of the extracted delay_line. Nodes 1 to 5 thus see two columns, as every interior node of the line does, and the step is that of a pair in the line rather than on a bare stage. Without the columns the 5.4 um load gives a step of 13.26 ps at slow, above the row, while the line's own node makes it about 9.8 ps.

Before it measures, the deck trims the reference current so that the stage is 333 ps at the corner. It runs three transients with a secant search on the inverse delay and measures in a fourth. Each step of the search is printed in the log as a `trim:` line.

| Figure | Measured |
|---|---|
| stage_ps | trimmed stage delay, mean of both edges, on the line with the pair off |
| switching_ua | supply current of the stage that drives node 3, at the mid-swing crossing of node 3 on a rising edge |
| step_rise_ps, step_fall_ps | step of the pair, en on against en off, for a rising and a falling line input, after four preconditioning edges |
| step_diff_pct | \|rise - fall\| / mean of the two steps |
| ron_cu_pct | R_on C_u of a unit with its switch on, as a percentage of 330 ps |
| float_steady_min_v | lowest voltage of either floating bottom plate of the off pair, on the fifth and sixth edges |
| float_first_min_v | the same on the first edge after the operating point |

R_on C_u comes from a third cap_array with en at vdd whose port a is driven at 1 GHz. The ratio of the bottom-plate voltage to the voltage across the unit is j w R_on C_u. The port impedance alone would give the same figure on the hand-written netlist, but it reads R_on C_u low by C_u / (C_u + C_port) once the extracted port carries wiring capacitance to vss.

The off unit on node 2, which is high at the operating point, is pulled below vss on the first falling edge. The switch then conducts with its gate at 0 V and the plate as its source, and this clamp, not the drain junction, sets the plate's charge. After that its low point is about -0.26 V at tt. The unit on node 3 starts with its node low, and its plate stays within 20 mV of vss at its low point during the bench. plate_steady bounds the lowest point at -0.3 V, which keeps the drain junction 0.2 V short of its forward turn-on of about 0.5 V at 125 °C.

## Running the benches

You run both benches at the three corners with

    signoff sim signoff/primitives.toml delay_cell cap_array -j 3

and one corner with `--corner slow`. Without a layout, or with `--schematic`, the benches use the hand-written netlists. The log of each run is build/signoff/primitives.sim.BENCHES/spec/BENCH/CORNER/run.log. On the extracted netlists with the six-finger delay_cell and the 5.4 um load, `signoff sim build/dev/delay_cell.toml cap_array --corner C -j 1` took 40.6 s at tt, 38.4 s at slow and 41.0 s at fast of wall time on 2026-12-23, while other runs shared the machine. The columns add 108 pair cells and 216 switch fingers to the deck, and cap_array took 13.3 to 14.1 s a corner on one thread without them. delay_cell takes 4.0 to 4.4 s a corner. build/dev/delay_cell.toml is a private configuration with the three corners, delay_cell, cap_array, cap_fine and bias_rppd, and the benches and rows of this page as signoff/primitives.toml holds them.

Both decks cap the time step at 10 ps through the parameter time_step, which `--at time_step=2e-12` changes for a second simulation. A measure that finds no edge leaves a preset value that fails its row, such as 1e12 ps for a step.

## Results

These figures come from

    make
    signoff run signoff/primitives.toml -j 4

run on 2026-12-23 on the extracted netlists of the tree of commit cda6f66, with the six-finger delay_cell and its 5.4 um load, a 1.40 um unit and a 1.0 um switch, and the benches of this page, the cap_array bench with its columns. The run ended SIGNOFF FAIL on the rows that signoff/pending lists (the comparator's clock-to-q and the charge rows of the fine unit groups) and on the guard_ring lvs item with its 'tool:' row, with DRC and LVS clean on every other cell and every row of this page met.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| delay_cell.line_full_ns | 0.813 | 1.351 | 0.522 | at most 2.7 |
| delay_cell.stage_ps | 329.6 | 360.8 | 321.4 | printed |
| cap_array.stage_ps | 333.0 | 333.0 | 333.0 | 329.7 to 336.3 |
| cap_array.switching_ua | 251.4 | 267.3 | 257.5 | printed |
| cap_array.step_rise_ps | 9.245 | 9.761 | 8.413 | 7 to 13 |
| cap_array.step_fall_ps | 9.191 | 9.724 | 8.352 | 7 to 13 |
| cap_array.step_diff_pct | 0.589 | 0.382 | 0.730 | at most 1 |
| cap_array.ron_cu_pct | 0.701 | 1.166 | 0.502 | at most 2 |
| cap_array.float_steady_min_v | -0.262 | -0.239 | -0.265 | at least -0.3 |
| cap_array.float_first_min_v | -0.443 | -0.438 | -0.429 | printed |

Every row of this page holds. The step moves by 16 % between fast and slow at a fixed stage delay, and R_on C_u at slow is 1.17 %, 0.83 points below its bound. The page Primitive benches at the crossings gives the figures at the crossing corners, which were run with the earlier cell of 17 fingers and the 7.4 um load.

The rising and falling steps differ by up to 0.73 %, against at most 0.09 % with the earlier cell. The benches bias the line through diodes of 4 um fingers, and the cell's wider fingers carry more NMOS and less PMOS current than those diodes (see the delay_cell bench), so the two edges of a stage no longer see equal currents. With the 7.4 um load and no columns, a scratch copy of both decks with the diodes drawn as finger copies of the new starving devices (one 12 um NMOS finger and two 16 um PMOS fingers) gave 0.016 %, 0.088 % and 0.038 % at tt, slow and fast on the same day.

line_full_ns is the delay of twelve stages with the starving devices driven fully on from the bias lines. It is the floor of the line, not the delay at DAC code 31 through the bias block, which the line estimate of the bias_rppd bench and the trim bench of the delay line give.

## Unit size

The unit side is 1.40 um and the switch is 1.0/0.13 um. A first design used 1.22 um units and 0.5 um switches. It kept every row at the three corners on the extracted netlists (commit 9c80a8c), with the step at 8.14 ps at tt and 7.67 ps at fast and R_on C_u at 1.95 % at slow, which left 0.05 % to the bound. At the crossing ss, 1.08 V, -40 °C R_on C_u was 1.57 %, and the step at ff, 1.08 V, 125 °C was 7.56 ps.

Two things set the choice.

- R_on C_u grows with the unit. The extracted cap_array adds 0.14 fF from each top plate to its own bottom plate, which sits behind R_on as the unit does. With the 0.5 um switch, a unit large enough for a 10 ps step would put R_on C_u above 2 % at slow.
- The extracted wiring on the bottom plate, about 0.8 fF to vss and en and 0.23 fF to the other plate, lets an off unit pass a larger share of its charge, so the extracted step is about 15 % below the hand-written one.

Doubling the switch width halves R_on and doubles the drain junction and overlap on the plate. The larger plate capacitance takes a little more off C_u, and the 1.40 um unit brings the step back near 10 ps at tt. R_on C_u then falls to 1.17 % at slow. The kit's smallest cap_cmim that passes its DRC deck has a 1.145 um side, since 1.14 um fails MIM.f, and the pitch of the row is set by the TopMetal1 rules, not by the MIM.

## Hand check of the step

A pair adds C_u V / I_s to the line, where C_u is the unit's charge per volt with the switch on less its charge per volt with the switch off. You can work it out at tt from the models, and for the extracted pair also from its wiring capacitances.

| Quantity | Hand-written | Extracted | Source |
|---|---|---|---|
| unit cap_cmim, 1.40 um side | 3.164 fF | 3.164 fF | 1.5 fF/um2 area and 0.04 fF/um sidewall |
| top plate to own bottom plate | | 0.143 fF | extracted wiring |
| switch drain junction at 0 V | 0.430 fF | 0.430 fF | cjorbot, cjorsti and cjorgat over 0.34 um2, 2.68 um and 1.0 um |
| switch gate-drain overlap | 0.453 fF | 0.315 fF | lov of 29.4 nm, or 20.4 nm after layout, toxovo 2.24 nm, 1.0 um wide |
| bottom plate to vss and en | | 0.816 fF | extracted wiring |
| bottom plate to the other bottom plate, counted twice | | 0.465 fF | extracted wiring, the two plates move in opposite directions |
| unit off, in series with the plate's capacitance | 0.690 fF | 1.256 fF | |
| C_u with the switch's charge | 2.474 fF | 2.051 fF | |
| I_s, switching_ua at tt | 276.0 uA | 271.1 uA | bench |
| r = C_u V / I_s at 1.2 V | 10.75 ps | 9.08 ps | |
| measured step, mean of both edges | 11.61 ps | 9.94 ps | bench at tt |

The hand value is 7 % below the simulation on the hand-written netlist and 9 % below on the extracted one. The table's bench figures are those of the 17-finger delay_cell. With the redrawn cell of six fingers, `signoff run signoff/primitives.toml` on 2026-12-23 gave I_s 231.9 uA and a mean step of 9.85 ps at tt on the extracted netlists, so r = C_u V / I_s is 10.61 ps, 8 % above the simulation, and the check still holds within the same margin. With the 5.4 um load and the columns of the line, the same run as the Results section gave I_s 251.4 uA and a mean step of 9.218 ps at tt, and r = 2.051 fF x 1.2 V / 251.4 uA = 9.79 ps is 6 % above it. It takes the current as constant through the crossing and leaves out the next stage, which sees the slower edge of a loaded node. A factor of 2 in the current or in the switched capacitance would put the two 50 % or more apart, and an off unit that still carried its whole charge would leave no step at all.

## Second simulation at a 2 ps step

This run repeats the tt point of the cap_array bench on the extracted netlists at commit edf09e4, with the 17-finger delay_cell:

    signoff sim signoff/primitives.toml cap_array --corner tt --at time_step=2e-12

| Figure | 10 ps step | 2 ps step |
|---|---|---|
| stage_ps | 333.0 | 333.0 |
| step_rise_ps | 9.9398 | 9.9412 |
| step_fall_ps | 9.9383 | 9.9405 |
| step_diff_pct | 0.015 | 0.007 |
| float_steady_min_v | -0.26026 | -0.26027 |
| float_first_min_v | -0.43847 | -0.43846 |

Each edge direction is compared on its own. The steps move by at most 0.003 ps, and the rising and falling steps stay within 0.002 ps of each other at both time steps. With the redrawn delay_cell of six fingers, `signoff sim build/dev/delay_cell.toml cap_array --corner tt --at time_step=2e-12` on 2026-12-23 (a private configuration with the cap_array bench and rows) gave step_rise_ps 9.8838 against 9.8811 ps, step_fall_ps 9.8133 against 9.8125 ps and step_diff_pct 0.716 against 0.696 % at the 10 ps cap. With the 5.4 um load and the columns, the same command gave step_rise_ps 9.2537 against 9.2449 ps, step_fall_ps 9.1917 against 9.1907 ps and step_diff_pct 0.672 against 0.589 % at the 10 ps cap. The symmetry figure moves by 0.08 points because it is a difference of two steps 0.06 ps apart.

## Fine unit pair

cap_fine is the unit pair of the fine centring. It is drawn like cap_array, with two cap_cmim units a and b, an NMOS bottom-plate switch of its own under each unit, one en for both switches and an end dummy on each side, all inside one substrate ring. The units are 1.15 um squares and the switches are 1.2/0.13 um with one finger. layout/cap_fine.tcl names the cell and its outer width and then runs the cap_array generator, so both cells share every drawing rule.

The block stacks cap_array and cap_fine cells in the same columns with their rings abutting and joins every a, and every b, of a column with one 1.64 um TopMetal1 strap. cap_fine is therefore exactly as wide as cap_array, and its ports sit at the same x. Only its height differs. Its bounding box is -8.80 to 8.80 um in x and -3.23 to 2.87 um in y, against -3.13 to 3.12 um for cap_array.

| Port | Layer | Centre x (um) | Centre y (um) |
|---|---|---|---|
| a | TopMetal1, the unit's top plate | -1.64 | 0.575 |
| b | TopMetal1, the unit's top plate | 1.64 | 0.575 |
| en | Metal2 across the bottom ring | 0 | -2.92 |
| vss | Metal1 on the left ring | -8.49 | -0.18 |

The kit's cap_cmim has a 1.14 um minimum side, but a 1.14 um square fails MIM.f, the minimum area of 1.30 um2 per device. A 1.145 um square would pass, but its edges cannot be centred on the unit's x on the 5 nm grid, so the unit is 1.15 um.

### Switch size

An off unit's top plate sees C_mim in series with the capacitance of its floating bottom plate, which is mostly the switch's drain junction, its gate-drain overlap and the plate's wiring. The switched capacitance of a unit is C_mim^2 / (C_mim + C_p). The fine unit keeps almost the tap unit's plate wiring with a smaller C_mim, so the plate takes a larger share of its charge, and a wider switch lowers the ratio further. The switch width therefore sets the fine LSB. These figures come from `signoff sim build/dev/cap_fine.toml cap_fine -j 2` on the extracted netlists on 2026-12-23, each run with the switch width changed in the dict and the netlist and the cell rebuilt in a scratch copy of the tree, with the delay_cell layout of that morning, before its redraw.

| Switch W (um) | Ratio, least to greatest over tt, slow and fast | Ratio at tt, hand-written netlists |
|---|---|---|
| 0.5 | 0.714 to 0.724 | 0.727 |
| 1.0 | 0.628 to 0.630 | 0.618 |
| 1.2 | 0.598 to 0.600 | 0.582 |
| 1.3 | 0.584 to 0.586 | 0.566 |
| 1.5 | 0.556 to 0.560 | 0.535 |
| 2.0 | 0.498 to 0.503 | 0.472 |

The 1.0 um switch of cap_array would put the fine LSB at 0.63 r, near the top of the 0.55 r to 0.65 r window, where the carry from fine code 31 to 32 tolerates the least error in the 32-pair bit. The 1.2 um switch places it in the middle, and the ratio moves by less than 0.004 between the three corners. Because the ratio follows the plate capacitance this closely, any change to the plate's wiring, such as switches shared between units, changes the fine LSB too.

### Bench

bench/cap_fine.sp is built like the cap_array bench, with the same trim search of the reference current to a 333 ps stage, the same bias and the same lines of a shaping stage, six stages and a load stage. Three lines each carry one cap_array pair and one cap_fine pair on nodes 2 and 3. On the first line both pairs are off, on the second only the fine pair is on, and on the third only the tap pair is on. One transient thus gives the fine step and the tap step r under the same bias, as differences of arrival times at node 6 against the first line. The trim search runs on the first line. A fourth cap_fine with en at vdd is driven at 1 GHz for R_on C_u, as in the cap_array bench.

bench/cap_fine_picks.ctl takes a step only when its measure holds one real value between 0 and 100 ps, and it prints the ratios and the symmetry only when all four steps are valid. Otherwise every step figure keeps a failing preset (1e12 ps, 100 %, a ratio of 0 for the least and 1e6 for the greatest). The plate figures keep -9 V unless all four plate measures hold one real value. tests/cap_fine.test runs the picks on the decks in tests/cases/cap_fine/.

| Figure | Measured |
|---|---|
| stage_ps | trimmed stage delay, mean of both edges, on the line with both pairs off |
| step_rise_ps, step_fall_ps | step of the fine pair, en on against en off, for a rising and a falling line input, after four preconditioning edges |
| tap_rise_ps, tap_fall_ps | the same step for the cap_array pair |
| ratio_rise, ratio_fall | fine step over tap step for each edge |
| ratio_min, ratio_max | the lesser and the greater of the two ratios |
| step_diff_pct | \|rise - fall\| / mean of the two fine steps |
| ron_cu_pct | R_on C_u of a fine unit with its switch on, as a percentage of 330 ps |
| float_steady_min_v | lowest voltage of either floating bottom plate of the off fine pair, on the fifth and sixth edges |
| float_first_min_v | the same on the first edge after the operating point |

### Results

These figures come from

    make
    signoff run signoff/primitives.toml -j 4

run on 2026-12-23 on the extracted netlists, with the six-finger delay_cell and its 5.4 um load, in the run of the Results section above. The cap_fine bench keeps bare lines, without the columns of the cap_array bench, because its rows judge the ratio of two steps that see the same node. Its steps are therefore larger than the line's.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| cap_fine.stage_ps | 332.9 | 332.9 | 333.0 | 329.7 to 336.3 |
| cap_fine.tap_rise_ps | 14.10 | 14.84 | 12.71 | printed |
| cap_fine.tap_fall_ps | 13.97 | 14.75 | 12.64 | printed |
| cap_fine.step_rise_ps | 8.440 | 8.896 | 7.553 | printed |
| cap_fine.step_fall_ps | 8.369 | 8.850 | 7.566 | printed |
| cap_fine.ratio_rise | 0.5987 | 0.5993 | 0.5941 | printed |
| cap_fine.ratio_fall | 0.5990 | 0.5998 | 0.5983 | printed |
| cap_fine.ratio_min | 0.5987 | 0.5993 | 0.5941 | at least 0.55 |
| cap_fine.ratio_max | 0.5990 | 0.5998 | 0.5983 | at most 0.65 |
| cap_fine.step_diff_pct | 0.851 | 0.515 | 0.160 | at most 1 |
| cap_fine.ron_cu_pct | 0.402 | 0.664 | 0.290 | at most 2 |
| cap_fine.float_steady_min_v | -0.248 | -0.220 | -0.253 | at least -0.3 |
| cap_fine.float_first_min_v | -0.409 | -0.397 | -0.400 | printed |

Every row holds. The fine LSB is 0.594 r to 0.600 r at the three corners. With the 7.4 um load (`signoff run build/dev/cap_fine.toml -j 2`, a private configuration with the three corners, cap_fine, cap_array and delay_cell, this bench and its rows, same day) the ratio was 0.597 to 0.600 and the tap step 9.09 to 10.16 ps, and on the hand-written netlists the ratio was 0.578 to 0.586. The hand check and the 2 ps repeat below were made with the 7.4 um load. The ratio depends on the two units' plates and not on the stage, which the unchanged ratio shows.

### Hand check of the ratio

The fine step is the tap step times the ratio of the two units' switched capacitances, C_top^2 / (C_top + C_p) for each unit, where C_top is the unit with its top plate's wiring to its own bottom plate and C_p is the bottom plate's capacitance. The tap unit's column repeats the cap_array hand check with the wiring of the current cap_array extraction.

| Quantity | cap_fine | cap_array | Source |
|---|---|---|---|
| cap_cmim | 2.168 fF | 3.164 fF | 1.5 fF/um2 area and 0.04 fF/um sidewall |
| top plate to own bottom plate | 0.144 fF | 0.143 fF | extracted wiring |
| switch drain junction at 0 V | 0.512 fF | 0.430 fF | cjorbot, cjorsti and cjorgat over 0.408 um2, 3.08 um and 1.2 um for cap_fine |
| switch gate-drain overlap | 0.377 fF | 0.315 fF | lov of 20.4 nm after layout, toxovo 2.24 nm |
| bottom plate to vss and en | 0.762 fF | 0.816 fF | extracted wiring |
| bottom plate to the other bottom plate, counted twice | 0.337 fF | 0.465 fF | extracted wiring |
| switched capacitance C_u | 1.243 fF | 2.051 fF | |

The hand ratio is 1.243 / 2.051 = 0.606 against 0.599 measured at tt, and the hand fine step is 0.606 times the measured tap step of 9.798 ps (mean of both edges), 5.94 ps against the measured 5.87 ps, 1.2 % apart. On the hand-written netlists C_p holds only the junction and an overlap of 0.544 fF (lov of 29.4 nm), and the hand ratio is 1.458 / 2.474 = 0.589 against 0.583 measured at tt. Doubling the fine unit's cap_cmim would raise the hand ratio to 1.5, and halving it would drop it to 0.23, so a factor of 2 in either unit stands out at once. An off unit that kept its whole charge would leave no step.

R_on C_u scales from the cap_array bench's 0.701 % at tt (extracted, commit edf09e4) with C_top and the inverse of the switch width, 0.701 % × (2.312 / 3.307) × (1.0 / 1.2) = 0.408 %, against 0.402 % measured.

### Second simulation at a 2 ps step

This run repeats the tt point on the extracted netlists on the same day:

    signoff sim build/dev/cap_fine.toml cap_fine --corner tt -j 1 --at time_step=2e-12

| Figure | 10 ps step | 2 ps step |
|---|---|---|
| stage_ps | 333.0 | 333.0 |
| tap_rise_ps | 9.8360 | 9.8393 |
| tap_fall_ps | 9.7601 | 9.7612 |
| step_rise_ps | 5.8907 | 5.8872 |
| step_fall_ps | 5.8484 | 5.8498 |
| ratio_rise | 0.59889 | 0.59834 |
| ratio_fall | 0.59922 | 0.59929 |
| step_diff_pct | 0.720 | 0.639 |
| float_steady_min_v | -0.24887 | -0.24887 |
| float_first_min_v | -0.41375 | -0.41375 |

The steps move by at most 0.0035 ps and the ratios by at most 0.0006. step_diff_pct moves by 0.08 points because it divides a 0.04 ps difference.

### Bench time

On one thread, `signoff sim build/dev/cap_fine.toml cap_fine --corner CORNER -j 1` takes 21.1 s at tt, 21.3 s at slow and 20.0 s at fast of wall time on the extracted netlists with the delay_cell of 6 extracted fingers and its 7.4 um load, including signoff's own setup. The deck runs four transients of 19 ns, three for the trim search and one for the figures, on 24 stages.
