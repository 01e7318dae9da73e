# Inverter pair

inv_pair_cc holds two equal CMOS inverters, A and B, laid out as a common-centroid pair. It makes the D buffer, which drives D and its complement into the sense-amplifier flip-flop from the signal under test, and the CLK buffer from the delay line's tap node to the flip-flop's clock. The ring oscillator will use it too. Each inverter has an NMOS of 2 fingers of 4.0/0.13 um and a PMOS of 2 fingers of 8.0/0.13 um, and drives a few fF to about 10 fF.

## Design

Both rows carry the fingers in the order dummy, A, B, B, A, dummy, so each inverter has one finger on each side of the centre and the two share a centroid. The NMOS row sits on the substrate and the PMOS row above it inside a closed n-well ring, and a closed substrate ring surrounds both. Each end dummy is one finger of the row's width with gate, drain and source on its rail (vss for the NMOS row, vdd for the PMOS row).

An A finger and a B finger next to it share their source strip on one diffusion island, so the row is four islands: a dummy, A and B, B and A, a dummy. Every drain is an end strip, so out_a and out_b have the same junction area. The four gaps between islands are equal, and each holds a Metal1 shield on the row's rail, 0.25 um from the strips on either side. Each output strip therefore faces one shield, whether it sits at the centre of the row or at its end.

The wiring repeats for both inverters wherever the ABBA order allows.

- Each output joins its two strips in each row with a Metal2 track that spans both out_a strips. The tracks sit 0.51 um either side of the middle of the row.
- Each output rises from the NMOS track to the PMOS track on one Metal3 riser. The out_a riser lies right of the centre and the out_b riser at its mirror image, each between an in_b and an in_a riser.
- Each input gate has its own contacted pad between the rows, and two Metal2 risers per input join the pads of both rows. The in_a pads are joined by a Metal1 bar beside the NMOS row and the in_b pads by a bar beside the PMOS row, and both bars span the same width.

The cell is 11.56 by 20.08 um, and its extracted netlist holds 12 MOS fingers, the 4 dummies included.

### Ports

| Port | Direction | Function |
|---|---|---|
| in_a | input | input of inverter A |
| out_a | output | output of inverter A |
| in_b | input | input of inverter B |
| out_b | output | output of inverter B |
| vdd | supply | 1.2 V, on the n-well ring |
| vss | supply | ground, on the substrate ring |

### Extracted wiring

The layout's symmetry shows in the capacitances that Magic extracts, here from the sign-off run of the Results section.

| Capacitance | A | B |
|---|---|---|
| output to vdd | 5.113 fF | 5.163 fF |
| output to vss | 2.942 fF | 2.859 fF |
| output to vdd and vss together | 8.055 fF | 8.022 fF |
| output to its own input | 0.311 fF | 0.330 fF |
| output to the other input | 0.137 fF | 0.140 fF |
| input to vdd and vss together | 1.597 fF | 1.334 fF |

out_a carries 0.033 fF more than out_b. The inputs differ by 0.26 fF, because the in_b bar lies over the n-well and the in_a bar over the substrate. The two outputs couple to each other through 0.94 fF. In the bench both outputs switch together, so this coupling loads neither, but where the two outputs switch in opposite directions it adds to the load of both alike.

### Device size

The starting size of 2 fingers of 1.0/0.13 um NMOS and 2.0/0.13 um PMOS gave 1.52 ps of largest skew over 40 mismatch seeds at tt with a 10 fF load. That run was a scratch deck outside the project, using the hand-written devices with each finger as its own instance, as Magic extracts them. With four times the width (4.0 and 8.0 um fingers) the same scratch sweep gave 0.64 ps. The mismatch that remains is mostly the PMOS length mismatch, 2 nm for each finger whatever its width. Set to zero in the same scratch deck over 100 seeds, it took the standard deviation of A - B with the input falling from 0.29 to 0.09 ps. More fingers average it down and wider fingers do not, but every finger costs simulation time in the tester (the architecture, CI time), so the pair keeps 2 fingers per device.

## Bench

bench/inv_pair_cc.sp drives a shaping pair, with both its inputs on one pulse source, and the shaping pair drives the pair under test. Each output of the pair under test carries 10 fF. The source has 50 ps edges and a 1 ns period, and the figures are taken on its fifth and sixth edges, after four preconditioning edges. Each edge is named by the pair's input, which the shaping pair inverts from the source. Each inverter is timed from its own input to its own output at half the supply, so the shaping pair's mismatch reaches a figure only through the slope of the input edge. That edge is 33 ps from 10 to 90 % at tt, since the shaping pair drives the full input capacitance of the pair under test.

| Figure | Measured |
|---|---|
| delay_a_rise_ps, delay_b_rise_ps | delay of A and of B with their input rising (output falling, NMOS pulling) |
| delay_a_fall_ps, delay_b_fall_ps | delay of A and of B with their input falling (output rising, PMOS pulling) |
| skew_ps | larger of \|delay_a_rise - delay_b_rise\| and \|delay_a_fall - delay_b_fall\| |
| delay_max_ps | slowest of the four delays |
| edge_max_ps | slowest of the four output edges, 10 to 90 % of the supply |

The picks of skew_ps, delay_max_ps and edge_max_ps are in bench/inv_pair_cc_picks.ctl, which the deck includes. A delay or edge counts only if it holds one real value above 0 and below 200 ps, far below the half period. Otherwise its picks print 1e6 ps, which fails the rows. Each measure starts from a preset of -1, so a measure that finds no edge fails too. tests/inv_pair_cc.test runs the picks file through ngspice on the decks in tests/cases/inv_pair_cc/, with each edge and each inverter the slower one, values just past the window, and missing, two-valued and complex inputs.

The deck caps the time step at 1 ps through the parameter time_step. A 10 ps cap is half an output edge, and it moved the delays by 0.4 ps.

| Row | Figure | Limit |
|---|---|---|
| pair_skew | skew_ps at tt, slow and fast | at most 0.2 ps |
| pair_skew_mismatch | skew_ps over 40 fixed-seed mismatch samples at tt | at most 1 ps |
| pair_delay | delay_max_ps | stretch |
| pair_edge | edge_max_ps | stretch |

The skew between D and its complement moves the comparator's sampling point, which is part of the constant offset Δ and cancels in every tap difference (the architecture, Operating principle). The buffers' mismatch must still stay well below the tap step r = 10 ps, and the mismatch row bounds it at a tenth of r. A nominal pair only has to show that its layout is symmetric, and its row takes a fifth of the mismatch bound.

## Running the bench

The [library] of signoff/primitives.toml does not list the cell yet, so the runs of this page use a private configuration, build/dev/inv_pair_cc.toml, which holds the three corners of signoff/primitives.limits.toml, this bench and the four rows above. With the cell listed in the shared configuration you run

    make build/gds/inv_pair_cc.gds
    signoff sim signoff/primitives.toml inv_pair_cc -j 2

and one corner with `--corner slow`. A run of the deck takes about 0.9 s a corner on one thread on the extracted netlist (0.95 s at tt, 0.86 s at slow, 0.84 s at fast), and the 40 mismatch samples take about 35 s on one thread.

## Results

These figures come from

    make build/gds/inv_pair_cc.gds
    signoff run build/dev/inv_pair_cc.toml -j 2

run on 2026-12-23 on the extracted netlist of the layout, in a working tree at commit 97497ce with this cell's files not yet committed. The run passed DRC and LVS (8 devices and 6 ports match), and its last line was SIGNOFF PASS.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| skew_ps | 0.025 | 0.041 | 0.006 | at most 0.2 |
| skew_ps, largest of 40 samples | 0.818 | | | at most 1 |
| delay_a_rise_ps | 18.786 | 30.585 | 12.822 | printed |
| delay_b_rise_ps | 18.761 | 30.544 | 12.816 | printed |
| delay_a_fall_ps | 17.147 | 28.283 | 11.671 | printed |
| delay_b_fall_ps | 17.127 | 28.247 | 11.665 | printed |
| delay_max_ps | 18.786 | 30.585 | 12.822 | stretch |
| edge_max_ps | 18.933 | 29.595 | 13.023 | stretch |

Every row holds. A is slower than B at every corner, by 0.006 to 0.041 ps, in the direction of the 0.033 fF that out_a carries beyond out_b.

Over the 40 samples the difference A - B has a standard deviation of 0.28 ps with the input rising and 0.31 ps with it falling, and the largest skew is 0.818 ps, at sample 4. The mismatch row therefore holds with 0.18 ps to spare. Other draws of the samples, from `signoff run build/dev/inv_pair_cc.toml -j 2 --only spec --seed 2` and `--seed 3` on the same day, gave 0.697 and 0.901 ps. On the hand-written netlist (`--schematic`, same day) the largest skew is 1.109 ps, at sample 37, because one instance with ng=2 draws one length error for both fingers, where the extracted netlist draws one for each.

The mismatch row runs at tt only. The same 40 samples at the other corners and at the crossings, from `signoff sim build/dev/inv_pair_cc.toml inv_pair_cc -j 2` with `--corner slow`, `--corner fast`, `--corner slow --at temp=-40` and `--corner fast --at vdd=1.08 --at temp=125` on the same day, give a largest skew above 1 ps wherever the delay is long.

| Corner | Nominal skew_ps | Largest skew_ps of 40 samples | Samples above 1 ps |
|---|---|---|---|
| slow (ss, 1.08 V, 125 °C) | 0.041 | 1.050 | 2 |
| fast (ff, 1.32 V, -40 °C) | 0.006 | 0.606 | 0 |
| ss, 1.08 V, -40 °C | 0.050 | 1.243 | 3 |
| ff, 1.08 V, 125 °C | 0.020 | 1.014 | 1 |

## Hand check of the delay

Extra load C at the output adds C V / (2 I) to the delay, where I is the pulling device's current averaged over the output's swing from the supply to half of it. The currents come from an operating point of one device of each kind, as drawn and extracted (pre_layout=0), with the kit's tt models at 27 °C. The gate is at full drive and |Vds| is 1.2, 0.9 and 0.6 V, averaged by Simpson's rule.

| Quantity | Input rising (NMOS) | Input falling (PMOS) |
|---|---|---|
| current at \|Vds\| = 1.2, 0.9, 0.6 V | 3.574, 3.429, 3.185 mA | 3.259, 3.027, 2.650 mA |
| average current I | 3.413 mA | 3.003 mA |
| C V / (2 I) for 10 fF more at 1.2 V | 1.76 ps | 2.00 ps |
| delay of A at 10 fF | 18.786 ps | 17.147 ps |
| delay of A at 20 fF | 21.089 ps | 19.467 ps |
| measured growth | 2.30 ps | 2.32 ps |

The delays at 20 fF come from `signoff sim build/dev/inv_pair_cc.toml inv_pair_cc --corner tt --at load=20f -j 2` on the same day. The hand value is 24 % below the simulation for the NMOS and 14 % below for the PMOS. It takes the current at full gate drive, but at 10 fF the output passes half the supply while the 33 ps input edge is still short of 90 %, so the pulling device is not yet fully on and the other one not yet fully off. A factor of 2 in the current, the load or the time scale would put the two values 50 % or more apart. The hand check cannot tell the two edges apart, because their currents differ by only 14 %. The log names them instead: at tt the input of A rises through half the supply at 2.7509 ns and its output falls through it at 2.7697 ns, and an output edge caught in the wrong direction would lie near the half period, past the 200 ps window.

## Second simulation at a finer step

This run repeats the tt point on the extracted netlist with the time step capped at 10, 2 and 0.2 ps:

    signoff sim build/dev/inv_pair_cc.toml inv_pair_cc --corner tt --at time_step=2e-12 -j 2

| Figure | 10 ps | 1 ps (the deck) | 2 ps | 0.2 ps |
|---|---|---|---|---|
| delay_a_rise_ps | 19.215 | 18.786 | 18.794 | 18.788 |
| delay_b_rise_ps | 19.198 | 18.761 | 18.768 | 18.762 |
| delay_a_fall_ps | 17.904 | 17.147 | 17.170 | 17.145 |
| delay_b_fall_ps | 17.888 | 17.127 | 17.149 | 17.125 |
| skew_ps | 0.017 | 0.025 | 0.025 | 0.026 |
| edge_max_ps | 21.059 | 18.933 | 19.015 | 18.901 |
| largest skew_ps of 40 samples | | 0.818 | 0.810 | |

At the deck's 1 ps cap every delay lies within 0.03 ps of the 2 ps and 0.2 ps runs, and the skew within 0.001 ps. The edge moves by 0.08 ps against 2 ps and 0.03 ps against 0.2 ps.
