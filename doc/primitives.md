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

The off unit on node 2, which is high at the operating point, is pulled below vss on the first falling edge. The switch then conducts with its gate at 0 V and the plate as its source, and this clamp, not the drain junction, sets the plate's charge. After that its low point is about -0.26 V at tt. The unit on node 3 starts with its node low, and its plate stays within 20 mV of vss at its low point during the bench. plate_steady bounds the lowest point at -0.3 V, which keeps the drain junction 0.2 V short of its forward turn-on of about 0.5 V at 125 °C.

## Running the benches

You run both benches at the three corners with

    signoff sim signoff/primitives.toml delay_cell cap_array -j 3

and one corner with `--corner slow`. Without a layout, or with `--schematic`, the benches use the hand-written netlists. The log of each run is build/signoff/primitives.sim.BENCHES/spec/BENCH/CORNER/run.log. On one thread and on the extracted netlists, delay_cell takes about 11 s and cap_array about 31 s a corner.

Both decks cap the time step at 10 ps through the parameter time_step, which `--at time_step=2e-12` changes for a second simulation. A measure that finds no edge leaves a preset value that fails its row, such as 1e12 ps for a step.

## Results

These figures come from

    make
    signoff sim signoff/primitives.toml delay_cell cap_array -j 3

run on 2026-12-23 on the extracted netlists of the layouts at commit edf09e4, with a 1.40 um unit and a 1.0 um switch, and the benches of this page.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| delay_cell.line_full_ns | 1.102 | 1.876 | 0.692 | at most 2.7 |
| delay_cell.stage_ps | 326.0 | 372.2 | 299.8 | printed |
| cap_array.stage_ps | 333.0 | 333.0 | 333.0 | 329.7 to 336.3 |
| cap_array.switching_ua | 271.1 | 279.1 | 279.1 | printed |
| cap_array.step_rise_ps | 9.940 | 10.344 | 9.295 | 7 to 13 |
| cap_array.step_fall_ps | 9.938 | 10.335 | 9.298 | 7 to 13 |
| cap_array.step_diff_pct | 0.015 | 0.090 | 0.032 | at most 1 |
| cap_array.ron_cu_pct | 0.701 | 1.166 | 0.502 | at most 2 |
| cap_array.float_steady_min_v | -0.260 | -0.237 | -0.262 | at least -0.3 |
| cap_array.float_first_min_v | -0.438 | -0.436 | -0.423 | printed |

Every row holds. The step moves by 11 % between fast and slow at a fixed stage delay, and R_on C_u at slow is 1.17 %, 0.83 points below its bound. On the hand-written netlists (`--schematic`, same day and commit) the step is 11.61 ps at tt, 12.13 ps at slow and 10.82 ps at fast, and R_on C_u at slow is 1.12 %. The page Primitive benches at the crossings gives the figures at the crossing corners.

line_full_ns is the delay of twelve stages with the starving devices driven fully on from the bias lines. It is the floor of the line, not the delay at DAC code 31 through the bias block, which is not built yet.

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

The hand value is 7 % below the simulation on the hand-written netlist and 9 % below on the extracted one. It takes the current as constant through the crossing and leaves out the next stage, which sees the slower edge of a loaded node. A factor of 2 in the current or in the switched capacitance would put the two 50 % or more apart, and an off unit that still carried its whole charge would leave no step at all.

## Second simulation at a 2 ps step

This run repeats the tt point of the cap_array bench on the extracted netlists at commit edf09e4:

    signoff sim signoff/primitives.toml cap_array --corner tt --at time_step=2e-12

| Figure | 10 ps step | 2 ps step |
|---|---|---|
| stage_ps | 333.0 | 333.0 |
| step_rise_ps | 9.9398 | 9.9412 |
| step_fall_ps | 9.9383 | 9.9405 |
| step_diff_pct | 0.015 | 0.007 |
| float_steady_min_v | -0.26026 | -0.26027 |
| float_first_min_v | -0.43847 | -0.43846 |

Each edge direction is compared on its own. The steps move by at most 0.003 ps, and the rising and falling steps stay within 0.002 ps of each other at both time steps.
