# Fine unit groups

cap_fine2 and cap_fine4 hold 2 and 4 fine unit pairs in one column with a single bottom-plate switch for all a units and a single one for all b units. They exist to cut the extracted finger count of the fine array, since every cap_fine pair brings two fingers of its own (the architecture, CI time). The architecture allows a shared switch only where each unit keeps the single unit's plate wiring and neighbour and the charge per unit stays within 0.5 % of the single unit's at three corners (the architecture, Delay line; the design review, finding 18). As drawn, neither group meets that bound, so the delay line does not use them and keeps one switch for each fine unit. The figures and the cause are below.

## Cells

| Port | Meaning |
|---|---|
| a | top plates of every a unit, joined on TopMetal1 |
| b | top plates of every b unit, joined on TopMetal1 |
| en | gate of both shared switches, on Metal2 at the bottom of the ring |
| vss | substrate ring, both switch sources and every dummy |

Every unit is a 1.15 um cap_cmim, as in cap_fine. Each shared switch is N x 1.2 um wide at 0.13 um in one finger, so that R_on times the N units' capacitance stays that of one cap_fine unit. Every row has its own two end dummies with both plates on vss. The cap_fine2 and cap_fine4 dicts of spec/primitives.tcl are made from cap_fine's, with the switch width, the dummy count and the group key scaled, so a group always takes cap_fine's unit. The `group` key gives the number of rows, and `dummies` counts the dummies of the whole cell. netlist/cap_fine2.spice and netlist/cap_fine4.spice name the units xunit_a_1 to xunit_a_N and xunit_b_1 to xunit_b_N, all units of a port on one bottom-plate net, and tests/netcheck.test compares them with the dicts.

## Layout

layout/cap_fine2.tcl and layout/cap_fine4.tcl name the cell and its 17.60 um outer width and run the cap_array generator, which draws a group wherever the dict has a `group` key. Every row is a cap_fine row: dummy, a, b and dummy at the 3.28 um unit pitch and at the same x as in cap_array and cap_fine, with the same MIM, plates, dummy ties and Metal5 tab. Each unit keeps its own tab and Via1 to Via4 stack at the cap_fine offset from its MIM.

The two middle rows face each other across the shared switches. The row below the switches is mirrored, so its stacks lie above its MIM. The drain of each shared switch runs vertically under the unit's column and is divided into N segments of 1.2 um, one for each unit. The two middle rows' stacks sit at the centres of the end segments, where a cap_fine stack sits on its own drain. In cap_fine4 the outer rows (mirrored below, upright above) run a 0.2 um Metal4 wire from their stacks, 0.5 um outboard of the middle row's stack, to a Via1 to Via3 stack of their own on an inner segment. The a plates therefore join only at the shared drain. Each switch's gate contact and the en bus lie below its diffusion, and its source leaves on Metal1 to the side of the ring. One substrate ring encloses the whole group. The a and b top plates of the rows are joined by a 1.64 um TopMetal1 strap over the column, because the port must be one net in the cell.

| Cell | Height | Height of N stacked cap_fine | Extracted MOS fingers | Fingers of N cap_fine |
|---|---|---|---|---|
| cap_fine | 6.10 um | 6.10 um | 2 | 2 |
| cap_fine2 | 8.76 um | 12.20 um | 2 | 4 |
| cap_fine4 | 17.72 um | 24.40 um | 2 | 8 |

Both groups pass the kit's DRC and LVS, and `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ringcheck.tcl cap_fine2` (and cap_fine4) ends with `ringcheck: PASS`. build/mag/cap_array.mag and build/mag/cap_fine.mag are unchanged by the group drawing apart from Magic's timestamp line.

## Bench

bench/cap_group.sp uses the bias, the trim search of the reference current to a 333 ps stage and the preconditioning edges of the cap_fine bench. Six lines of a shaping stage, six stages and a load stage carry the same cells on nodes 2 and 3: seven separate cap_fine pairs, one cap_fine2 and one cap_fine4. Only the enables differ between the lines. Every unit is off on the reference line. One line switches on one cap_fine pair, one switches on two, one switches on four, one switches on the cap_fine2 group and one switches on the cap_fine4 group. Each step is the arrival time at node 6 against the reference line, for a rising and a falling line input. Because all lines carry the same off units, a separate step and a group step of the same N see the same node. A cap_fine2 and a cap_fine4 with en at vdd are driven at 1 GHz for R_on C, as in the cap_fine bench.

bench/cap_group_picks.ctl takes a step only when its measure holds one real value between 0 and 100 ps. It computes a deviation only when both edges of both the separate and the group step of that N are valid, and otherwise leaves the failing presets (1e12 ps for a step, 100 % for a deviation). The switch figure needs both time constants real and positive (otherwise 100 %), and the plate figure needs all four plate measures (otherwise -9 V). tests/cap_group.test runs the picks on the decks in tests/cases/cap_group/.

| Figure | Meaning |
|---|---|
| stage_ps | trimmed stage delay on the reference line, mean of both edges |
| step1_rise_ps, step1_fall_ps | step of one cap_fine pair for each edge |
| step2_sep_ps, step2_group_ps | step of two separate pairs and of cap_fine2, mean of both edges |
| step4_sep_ps, step4_group_ps | step of four separate pairs and of cap_fine4, mean of both edges |
| dev2_pct, dev4_pct | worse edge of 100 \|group step / separate step - 1\| |
| group_ron_cu_pct | greater of the two groups' R_on C on the a side, as a percentage of 330 ps |
| group_float_steady_min_v | lowest shared floating plate of the off groups on the reference line, 13 to 19 ns |

## Results

These figures come from

    make build/gds/cap_fine2.gds build/gds/cap_fine4.gds build/gds/cap_fine.gds build/gds/cap_array.gds
    signoff run build/dev/fine_groups.toml -j 2

run on 2026-12-23 on the extracted netlists. build/dev/fine_groups.toml holds the three corners of signoff/primitives.limits.toml, the cells cap_fine, cap_fine2, cap_fine4, delay_cell and cap_array, this bench and the rows under "Fine unit groups". DRC and LVS were clean on all five cells.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| cap_group.stage_ps | 332.96 | 332.96 | 333.01 | 329.7 to 336.3 |
| cap_group.step1_rise_ps | 7.549 | 7.911 | 6.827 | printed |
| cap_group.step1_fall_ps | 7.412 | 7.799 | 6.760 | printed |
| cap_group.step2_sep_ps | 14.967 | 15.718 | 13.602 | printed |
| cap_group.step2_group_ps | 16.012 | 16.743 | 14.628 | printed |
| cap_group.step4_sep_ps | 29.975 | 31.456 | 27.242 | printed |
| cap_group.step4_group_ps | 31.603 | 33.036 | 28.888 | printed |
| cap_group.dev2_pct | 7.02 | 6.55 | 7.55 | at most 0.5, missed |
| cap_group.dev4_pct | 5.57 | 5.16 | 6.20 | at most 0.5, missed |
| cap_group.group_ron_cu_pct | 0.392 | 0.640 | 0.287 | at most 2 |
| cap_group.group_float_steady_min_v | -0.244 | -0.214 | -0.250 | at least -0.3 |

That run used the delay_cell of that hour, with its 6.0 um load. In the whole-library run with the 5.4 um load (`make` then `signoff run signoff/primitives.toml -j 4`, same day, Primitive benches, Results), dev2_pct was 6.97, 6.54 and 7.63 % and dev4_pct 5.57, 5.14 and 6.17 % at tt, slow and fast, and the other rows held as above.

Each group's unit switches 5 % to 8 % more charge than a separate cap_fine unit, so both charge rows miss by more than ten times their bound. The switch time constant and the floating plate meet their rows. The separate steps are larger than the 5.87 ps of the cap_fine bench, because every line here carries eleven off pairs more on nodes 2 and 3.

## Cause

The deviation follows from the extracted wiring. A unit's switched charge is C_top^2 / (C_top + C_p), where C_top is the MIM with the wiring from the top plate to its own bottom plate and C_p is the bottom plate's capacitance: the drain junction (cjorbot, cjorsti and cjorgat over the extracted ad and pd), the gate-drain overlap of 0.377 fF per 1.2 um, the wiring to vss and en, and twice the wiring to the other port's bottom plate. The table gives each term per unit, from build/signoff/fine_groups/netlists.

| Quantity per unit | cap_fine | cap_fine2 | cap_fine4 |
|---|---|---|---|
| top plate to own bottom plate | 0.144 fF | 0.216 fF | 0.255 fF |
| C_top with 2.168 fF of cap_cmim | 2.312 fF | 2.384 fF | 2.423 fF |
| drain junction at 0 V | 0.512 fF | 0.504 fF | 0.499 fF |
| bottom plate to vss | 0.735 fF | 0.631 fF | 0.736 fF |
| bottom plate to en | 0.027 fF | 0.031 fF | 0.034 fF |
| bottom plate to the other bottom plate | 0.169 fF | 0.169 fF | 0.208 fF |
| C_p | 1.989 fF | 1.880 fF | 2.063 fF |
| switched charge C_top^2 / (C_top + C_p) | 1.243 fF | 1.333 fF | 1.309 fF |
| against cap_fine | | +7.2 % | +5.3 % |

The hand figures are 7.2 % and 5.3 % against 7.0 % and 5.6 % measured at tt on the worse edge. The main term is the TopMetal1 strap that joins the rows' top plates. It lies over the 0.35 um bands of every Metal5 plate that the 1.64 um top plate leaves bare, and over the tabs and stacks, and raises C_top by 0.07 fF (cap_fine2) and 0.11 fF (cap_fine4) a unit. With C_top held at the single unit's, the plate wiring alone would leave cap_fine2 2.6 % high, because its rows lack the single cell's own switch and ring beside each stack, and cap_fine4 1.7 % low, because its rows are closer and its outer rows carry wires.

The delay line joins every column of cap_fine cells with the same kind of strap over the full column (the delay line generator), so the single unit in the block also carries one. In a scratch copy of the tree, a cap_fine with a 1.64 um TopMetal1 strap on a and b over its whole height extracted 0.273 fF from top plate to own bottom plate. With that cell as the separate pairs of this bench, one tt run gave dev2_pct = 0.79 and dev4_pct = 2.33, with both groups now below the separate pairs. That cell is not part of the project, and the block would also strap the parts of a group's column that its own strap leaves open, so neither figure is the block's.

## Hand check

The step of four separate pairs is 29.975 ps at tt against four times the mean single step, 4 x 7.480 = 29.92 ps, 0.2 % apart. A factor of 2 in either would stand out. R_on C of a group scales from the cap_fine bench's 0.402 % at tt with C_top and the inverse of the width per unit, 0.402 % x (2.423 / 2.312) = 0.421 % for cap_fine4, against the 0.392 % measured (greater of the two groups). The shared plates settle at -0.244 V at tt against -0.249 V for cap_fine's own plates in the cap_fine bench.

## Second simulation at a 2 ps step

This run repeats the tt point on the extracted netlists on the same day:

    signoff sim build/dev/fine_groups.toml cap_group --corner tt -j 1 --at time_step=2e-12

| Figure | 10 ps step | 2 ps step |
|---|---|---|
| stage_ps | 332.96 | 332.97 |
| step1_rise_ps | 7.549 | 7.562 |
| step1_fall_ps | 7.412 | 7.413 |
| step2_sep_ps | 14.967 | 14.980 |
| step2_group_ps | 16.012 | 16.027 |
| step4_sep_ps | 29.975 | 29.980 |
| step4_group_ps | 31.603 | 31.607 |
| dev2_pct | 7.021 | 7.035 |
| dev4_pct | 5.573 | 5.575 |
| group_ron_cu_pct | 0.3924 | 0.3924 |
| group_float_steady_min_v | -0.2441 | -0.2441 |

The steps move by at most 0.015 ps and the deviations by at most 0.014 points, far below the misses. The run at a 2 ps step took 202 s.

## Bench time

On one thread, `signoff sim build/dev/fine_groups.toml cap_group --corner CORNER -j 1` takes 47.6 s at tt, 47.3 s at slow and 46.5 s at fast of wall time on the extracted netlists, including signoff's own setup. The deck runs four transients of 19 ns, three for the trim search and one for the figures, on 48 stages with 54 fine cells. That is about twice the cap_fine bench, because each line carries all nine cells so that the separate and the group steps of one N see the same node.
