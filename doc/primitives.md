# Primitive benches

The delay line is built from two primitives that you can bench on their own. delay_cell is one inverting current-starved stage with its fixed 7.4 um cap_cmim load, and cap_array is one unit-load pair, two cap_cmim units whose bottom plates an NMOS switch each connects to vss. Two ngspice decks in bench/ measure them, and signoff/primitives.toml holds their rows at tt, slow and fast.

## delay_cell bench

bench/delay_cell.sp drives two chains from one pulse source with 300 ps edges and a 6 ns period. Each chain starts with a shaping stage and ends with a load stage, so every measured stage sees a real edge and a real load.

| Figure | Chain | Measured |
|---|---|---|
| line_full_ns | twelve stages with vbn at vdd and vbp at 0 | delay from the line input to the twelfth stage, the slower of the two edges |
| stage_ps | five stages at a nominal bias | delay of the fourth stage, mean of its rising and falling input |

The nominal bias comes from one ideal 286 uA reference current into diode-connected copies of the two starving devices, with 4 pF on each bias line. The current gives about 333 ps at tt and stays the same at every corner, so stage_ps shows how far a fixed bias moves the stage. Both figures are taken on the fifth and sixth edges, after four preconditioning edges.

## cap_array bench

bench/cap_array.sp builds two lines of a shaping stage, six stages and a load stage. Each line carries one cap_array on its nodes 2 and 3. The pair of one line has en at vdd and the pair of the other has en at 0, so one transient gives the step as the difference of their arrival times at node 6. Edges are named by node 0, the line input.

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

The off unit on node 2, which is high at the operating point, is pulled below vss on the first falling edge. The switch then conducts with its gate at 0 V and the plate as its source, and this clamp, not the drain junction, sets the plate's charge. After that the plate swings from about -0.27 V at tt. The unit on node 3 starts with its node low, and its plate stays within 20 mV of vss at its low point during the bench. plate_steady bounds the lowest point at -0.3 V, which keeps the drain junction 0.2 V short of its forward turn-on of about 0.5 V at 125 °C.

## Running the benches

You run both benches at the three corners with

    signoff sim signoff/primitives.toml delay_cell cap_array -j 3

and one corner with `--corner slow`. Without a layout, or with `--schematic`, the benches use the hand-written netlists. The log of each run is build/signoff/primitives.sim.BENCHES/spec/BENCH/CORNER/run.log. On one thread and on the extracted netlists, delay_cell takes about 11 s and cap_array about 31 s a corner.

Both decks cap the time step at 10 ps through the parameter time_step, which `--at time_step=2e-12` changes for a second simulation. A measure that finds no edge leaves a preset value that fails its row, such as 1e12 ps for a step.

## Results

These figures come from

    make
    signoff sim signoff/primitives.toml delay_cell cap_array -j 3

run on 2026-12-23 on the extracted netlists of the layouts at commit 93c83b6, with the benches of this page.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| delay_cell.line_full_ns | 1.102 | 1.876 | 0.692 | at most 2.7 |
| delay_cell.stage_ps | 326.0 | 372.2 | 299.8 | printed |
| cap_array.stage_ps | 333.0 | 333.0 | 333.0 | 329.7 to 336.3 |
| cap_array.switching_ua | 271.1 | 279.0 | 279.2 | printed |
| cap_array.step_rise_ps | 8.144 | 8.422 | 7.670 | 7 to 13 |
| cap_array.step_fall_ps | 8.146 | 8.415 | 7.673 | 7 to 13 |
| cap_array.step_diff_pct | 0.029 | 0.077 | 0.036 | at most 1 |
| cap_array.ron_cu_pct | 1.151 | 1.951 | 0.809 | at most 2 |
| cap_array.float_steady_min_v | -0.276 | -0.258 | -0.272 | at least -0.3 |
| cap_array.float_first_min_v | -0.468 | -0.470 | -0.447 | printed |

Every row holds. R_on C_u at slow has the least margin, and the step at fast is within 0.7 ps of its lower bound. On the hand-written netlists (`--schematic`, same day) the step is 9.645 ps at tt, 10.00 ps at slow and 9.054 ps at fast, and R_on C_u at slow is 1.851 %. doc/crossings.md gives the figures at the crossing corners.

## Unit size

The unit side is 1.22 um. With 1.25 um units the step on the hand-written netlist was 10.18 ps at tt (the command above with `--schematic`, before the change), but the extracted cap_array adds about 0.62 fF from each bottom plate to vss, 0.18 fF between the two bottom plates and 0.14 fF from each top plate to its own bottom plate. The first two let an off unit pass more charge, and together with the delay_cell's own wiring the extracted step at tt is 16 % below the hand-written one. The last adds to the capacitance behind R_on. R_on C_u grows with the unit, so a 1.25 um unit, with 4.5 % more capacitance behind the switch, would put it at about 2.04 % at slow. With the 0.5 um switch you can therefore not have both a 10 ps step and R_on C_u below 2 %, and 1.22 um keeps the rows with the step near 8 ps at tt. A wider switch, with a proportionally larger unit, would bring the step back to 10 ps.

## Hand check of the step

A pair adds C_u V / I_s to the line, where C_u is the unit's charge per volt with the switch on less its charge per volt with the switch off. You can work it out at tt from the models, and for the extracted pair also from its wiring capacitances.

| Quantity | Hand-written | Extracted | Source |
|---|---|---|---|
| unit cap_cmim, 1.22 um side | 2.428 fF | 2.428 fF | 1.5 fF/um2 area and 0.04 fF/um sidewall |
| top plate to own bottom plate | | 0.144 fF | extracted wiring |
| switch drain junction at 0 V | 0.223 fF | 0.223 fF | cjorbot, cjorsti and cjorgat over 0.17 um2, 1.68 um and 0.5 um |
| switch gate-drain overlap | 0.227 fF | 0.157 fF | lov of 29.4 nm, or 20.4 nm after layout, toxovo 2.24 nm, 0.5 um wide |
| bottom plate to vss and en | | 0.641 fF | extracted wiring |
| bottom plate to the other bottom plate, counted twice | | 0.352 fF | extracted wiring, the two plates move in opposite directions |
| unit off, in series with the plate's capacitance | 0.380 fF | 0.895 fF | |
| C_u with the switch's charge | 2.048 fF | 1.677 fF | |
| I_s, switching_ua at tt | 276.0 uA | 271.1 uA | bench |
| r = C_u V / I_s at 1.2 V | 8.90 ps | 7.42 ps | |
| measured step, mean of both edges | 9.65 ps | 8.15 ps | bench at tt |

The hand value is 8 to 9 % below the simulation in both cases. It takes the current as constant through the crossing and leaves out the next stage, which sees the slower edge of a loaded node. A factor of 2 in the current or in the switched capacitance would put the two 50 % or more apart, and an off unit that still carried its whole charge would leave no step at all.

## Second simulation at a 2 ps step

This run repeats the tt point of the cap_array bench on the extracted netlists:

    signoff sim signoff/primitives.toml cap_array --corner tt --at time_step=2e-12

| Figure | 10 ps step | 2 ps step |
|---|---|---|
| stage_ps | 333.0 | 333.0 |
| step_rise_ps | 8.1441 | 8.1493 |
| step_fall_ps | 8.1464 | 8.1503 |
| step_diff_pct | 0.029 | 0.013 |
| float_steady_min_v | -0.27628 | -0.27629 |
| float_first_min_v | -0.4676 | -0.4676 |

Each edge direction is compared on its own. The steps move by at most 0.006 ps, and the rising and falling steps stay within 0.003 ps of each other at both time steps.
