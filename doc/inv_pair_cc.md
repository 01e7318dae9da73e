# Inverter pair

inv_pair_cc holds two equal CMOS inverters, A and B, laid out as a common-centroid pair. It makes the D buffer, which drives D and its complement into the sense-amplifier flip-flop from the signal under test, and the CLK buffer from the delay line's tap node to the flip-flop's clock. The ring oscillator will use it too. Each inverter has an NMOS of 4 fingers of 2.0/0.13 um and a PMOS of 4 fingers of 4.0/0.13 um, and drives a few fF to about 10 fF.

## Design

Both rows carry the fingers in the order dummy, A, B, B, A, A, B, B, A, dummy, so each inverter has two fingers on each side of the centre, and each half of the row is an ABBA group of its own. The two inverters share a centroid in each group and in the row as a whole. The NMOS row sits on the substrate and the PMOS row above it inside a closed n-well ring, and a closed substrate ring surrounds both. Each end dummy is one finger of the row's width (2.0 um in the NMOS row, 4.0 um in the PMOS row) with gate, drain and source on its rail (vss for the NMOS row, vdd for the PMOS row).

An A finger and a B finger next to it share their source strip on one diffusion island, so the row is six islands: a dummy, A and B, B and A, A and B, B and A, a dummy. Every drain is an end strip, so out_a and out_b have the same junction area. The five gaps between islands are equal, and each holds a Metal1 shield on the row's rail, 0.25 um from the strips on either side. Each output strip therefore faces one shield, whether it sits at the centre of the row or at its end.

The order A, B, B, A, B, A, A, B would also cancel a quadratic gradient along the row. The kit's mismatch model draws each finger on its own and has no gradient, so no run on this machine can tell the two orders apart, and the pair keeps the order above.

The wiring repeats for both inverters wherever the ABBA order allows.

- Each output joins its four strips in each row with a Metal2 track that spans both outer out_a strips. The tracks sit 0.51 um either side of the middle of the row.
- Each output rises from the NMOS track to the PMOS track on one Metal3 riser. The out_a riser lies over the source strip of the rightmost A and B island and the out_b riser at its mirror image, each between an in_b and an in_a riser.
- Each input gate has its own contacted pad between the rows, and four Metal2 risers per input join the pads of both rows. The in_a pads are joined by a Metal1 bar beside the NMOS row and the in_b pads by a bar beside the PMOS row, and both bars span the same width.

The cell is 15.64 by 14.08 um, and its extracted netlist holds 20 MOS fingers, the 4 dummies included.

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
| output to vdd | 5.319 fF | 5.426 fF |
| output to vss | 3.257 fF | 3.028 fF |
| output to vdd and vss together | 8.575 fF | 8.454 fF |
| output to its own input | 0.407 fF | 0.482 fF |
| output to the other input | 0.206 fF | 0.286 fF |
| input to vdd and vss together | 2.635 fF | 2.312 fF |

out_a carries 0.121 fF more to the supplies, and out_b couples 0.075 fF more to its own input. The inputs differ by 0.32 fF, because the in_b bar lies over the n-well and the in_a bar over the substrate. The two outputs couple to each other through 1.443 fF. The two inputs couple through 4.203 fF, twice the 2-finger pair's, as twice as many A and B gates sit side by side. In the bench both inverters switch together, so neither coupling loads them. Where the two switch in opposite directions, each coupling adds to the load of both alike.

### Device size

The starting size of 2 fingers of 1.0/0.13 um NMOS and 2.0/0.13 um PMOS gave 1.52 ps of largest skew over 40 mismatch seeds at tt with a 10 fF load. That run was a scratch deck outside the project, using the hand-written devices with each finger as its own instance, as Magic extracts them. With four times the width the same scratch sweep gave 0.64 ps. The pair was first built with 2 fingers of 4.0/0.13 um NMOS and 8.0/0.13 um PMOS. It met the mismatch row at tt on the extracted netlist, but the same 40 samples reached 1.050 ps at slow and missed at both crossings (see Crossings).

The kit draws the gate length of every finger with a standard deviation of 2 nm, whatever its width, and the threshold and mobility with deviations that shrink with the finger's area. More fingers of the same total width therefore average the length error down and leave the rest as it is. Each device now has 4 fingers of half the width. A scratch run outside the project split the mismatch of this layout at tt, on its extracted netlist, over the same 40 seeds, with a copy of the kit's mismatch parameters in which either the length deviation or all the others were set to zero.

| Standard deviation of A - B | Input rising (NMOS) | Input falling (PMOS) |
|---|---|---|
| length error alone | 0.113 ps | 0.217 ps |
| every other error | 0.186 ps | 0.100 ps |

The length error dominates the falling edge, and the other errors the rising edge. Forty samples give a standard deviation to about 11 %, and their largest skew is far noisier, so both layouts were also run over 300 samples with

    signoff sim build/dev/inv_pair_cc.toml inv_pair_cc --corner tt --samples 300 -j 2

on 2026-12-23 on the extracted netlists, the 2-finger layout built from its dict in a scratch copy of the tree. The standard deviations come from the four delays in each sample's log.

| Figure at tt | 2 fingers | 4 fingers |
|---|---|---|
| standard deviation of A - B, input rising | 0.286 ps | 0.257 ps |
| standard deviation of A - B, input falling | 0.344 ps | 0.258 ps |
| largest skew_ps of 300 samples | 1.035 ps | 0.926 ps |
| samples above 1 ps | 1 | 0 |

The falling edge improves by 25 % and the rising edge by 10 %, close to the 26 % and 11 % that the split predicts when the length part's variance is doubled for 2 fingers. The largest skew of the row's 40 samples hardly moves (0.818 ps with 2 fingers, Results for 4), because it rests on a few draws. The 4 fingers add 8 extracted fingers to each pair (20 against 12), which the tester pays in simulation time (the architecture, CI time).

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

The deck caps the time step at 1 ps through the parameter time_step. A 10 ps cap is half an output edge, and it moved the delays by up to 0.8 ps.

| Row | Figure | Limit |
|---|---|---|
| pair_skew | skew_ps at tt, slow and fast | at most 0.2 ps |
| pair_skew_mismatch | skew_ps over 40 fixed-seed mismatch samples at tt | at most 1 ps |
| pair_delay | delay_max_ps | stretch |
| pair_edge | edge_max_ps | stretch |

The skew between D and its complement moves the comparator's sampling point, which is part of the constant offset Δ and cancels in every tap difference (the architecture, Operating principle). The buffers' mismatch must still stay well below the tap step r = 10 ps, and the mismatch row bounds it at a tenth of r. A nominal pair only has to show that its layout is symmetric, and its row takes a fifth of the mismatch bound.

## Running the bench

You run the bench at the three corners with

    make build/gds/inv_pair_cc.gds
    signoff sim signoff/primitives.toml inv_pair_cc -j 2

and one corner with `--corner slow`. A run of the deck takes about 1.3 s a corner on one thread on the extracted netlist (1.25 s at tt, 1.29 s at slow, 1.27 s at fast), and the 40 mismatch samples take about 51 s on one thread. The 2-finger pair took about 0.9 s a corner and 35 s for the samples.

## Results

The runs named build/dev/inv_pair_cc.toml used a configuration outside the repository that held the three corners, the benches and the rows of this page as signoff/primitives.toml holds them, so `signoff sim signoff/primitives.toml inv_pair_cc ...` with the same options runs the same decks on the same netlists. The whole-library run `signoff run signoff/primitives.toml` at commit 1c4835b, on 2026-12-23, gave the same row figures on the extracted netlists.

These figures come from

    make build/gds/inv_pair_cc.gds
    signoff run build/dev/inv_pair_cc.toml -j 2

run on 2026-12-23 on the extracted netlist of the layout, in a working tree at commit 8dc51b9 with this cell's changes not yet committed. The run passed DRC and LVS (8 devices and 6 ports match), and its last line was SIGNOFF PASS.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| skew_ps | 0.016 | 0.025 | 0.017 | at most 0.2 |
| skew_ps, largest of 40 samples | 0.812 | | | at most 1 |
| delay_a_rise_ps | 20.004 | 32.647 | 13.507 | printed |
| delay_b_rise_ps | 20.017 | 32.672 | 13.524 | printed |
| delay_a_fall_ps | 17.930 | 29.583 | 11.942 | printed |
| delay_b_fall_ps | 17.946 | 29.608 | 11.959 | printed |
| delay_max_ps | 20.017 | 32.672 | 13.524 | stretch |
| edge_max_ps | 19.458 | 30.434 | 13.289 | stretch |

Every row of the run holds. B is slower than A at every corner, by 0.013 to 0.025 ps. That fits the 0.075 fF more that out_b couples to its own input, which the Miller effect about doubles, against the 0.121 fF more that out_a carries to the supplies.

Over the 40 samples the difference A - B has a standard deviation of 0.260 ps with the input rising and 0.297 ps with it falling, and the largest skew is 0.812 ps, at sample 38. The mismatch row therefore holds with 0.19 ps to spare. Other draws of the samples, from `signoff run build/dev/inv_pair_cc.toml -j 2 --only spec --seed 2` and `--seed 3` on the same day, gave 0.678 and 0.910 ps. On the hand-written netlist (`signoff sim build/dev/inv_pair_cc.toml inv_pair_cc --corner tt --schematic -j 2`, same day) the largest skew is 1.073 ps, at sample 37, because one instance with ng=4 draws one length error for all its fingers, where the extracted netlist draws one for each.

The mismatch row runs at tt only. The same 40 samples at the other two corners, from `signoff sim build/dev/inv_pair_cc.toml inv_pair_cc -j 2` with `--corner slow` and `--corner fast` on the same day, give the figures below. At slow the largest skew misses the row's bound, as it did with 2 fingers (1.050 ps, against 0.606 ps at fast).

| Corner | Largest skew_ps of 40 samples | Samples above 1 ps | Standard deviation of A - B, rising and falling |
|---|---|---|---|
| slow (ss, 1.08 V, 125 °C) | 1.102 | 2 | 0.429 and 0.405 ps |
| fast (ff, 1.32 V, -40 °C) | 0.517 | 0 | 0.140 and 0.197 ps |

## Crossings

You run the crossings once, outside CI, with

    signoff sim build/dev/inv_pair_cc.toml inv_pair_cc --corner slow --at temp=-40 -j 2
    signoff sim build/dev/inv_pair_cc.toml inv_pair_cc --corner fast --at vdd=1.08 --at temp=125 -j 2

Each runs the nominal deck and the 40 mismatch samples. These figures come from those commands on 2026-12-23 on the extracted netlists, beside the 2-finger pair's figures, which the same commands gave on the same day before the change.

| Crossing | Nominal skew_ps | Largest skew_ps of 40 samples | Samples above 1 ps | 2-finger pair, largest and above 1 ps |
|---|---|---|---|---|
| ss, 1.08 V, -40 °C | 0.015 | 1.123 | 3 | 1.243, 3 |
| ff, 1.08 V, 125 °C | 0.020 | 1.008 | 1 | 1.014, 1 |

The mismatch row still misses at both crossings, by 0.123 ps slow and cold and by 0.008 ps fast and hot. The nominal skew meets its row at both. At the hot crossing the standard deviation of A - B is 0.262 ps rising and 0.361 ps falling, so the falling edge sets the figure there. A further mend needs less length error, from more fingers again or a longer gate, and was not tried.

## Hand check of the delay

Extra load C at the output adds C V / (2 I) to the delay, where I is the pulling device's current averaged over the output's swing from the supply to half of it. The currents come from an operating point of one device of each kind, its 4 fingers as drawn and extracted (pre_layout=0, with the junction areas of the extracted netlist), with the kit's tt models at 27 °C. That run was a scratch deck outside the project, on 2026-12-23. The gate is at full drive and |Vds| is 1.2, 0.9 and 0.6 V, averaged by Simpson's rule.

| Quantity | Input rising (NMOS) | Input falling (PMOS) |
|---|---|---|
| current at \|Vds\| = 1.2, 0.9, 0.6 V | 3.389, 3.243, 3.005 mA | 3.295, 3.062, 2.681 mA |
| average current I | 3.228 mA | 3.037 mA |
| C V / (2 I) for 10 fF more at 1.2 V | 1.86 ps | 1.98 ps |
| delay of A at 10 fF | 20.004 ps | 17.930 ps |
| delay of A at 20 fF | 22.411 ps | 20.255 ps |
| measured growth | 2.41 ps | 2.33 ps |

The delays at 20 fF come from `signoff sim build/dev/inv_pair_cc.toml inv_pair_cc --corner tt --at load=20f --samples 0 -j 2` on the same day, on the extracted netlist. The hand value is 23 % below the simulation for the NMOS and 15 % below for the PMOS. It takes the current at full gate drive, but at 10 fF the output passes half the supply while the 33 ps input edge is still short of 90 %, so the pulling device is not yet fully on and the other one not yet fully off. A factor of 2 in the current, the load or the time scale would put the two values 50 % or more apart. The hand check cannot tell the two edges apart, because their currents differ by only 6 %. The waveform names them instead: at tt the input of A rises through half the supply at 2.7512 ns and its output falls through it at 2.7712 ns (scratch measures added to a copy of the tt deck, same day), and an output edge caught in the wrong direction would lie near the half period, past the 200 ps window.

## Second simulation at a finer step

These runs repeat the tt point on the extracted netlist with the time step capped at 2, 10 and 0.2 ps, on 2026-12-23:

    signoff sim build/dev/inv_pair_cc.toml inv_pair_cc --corner tt --at time_step=2e-12 -j 2
    signoff sim build/dev/inv_pair_cc.toml inv_pair_cc --corner tt --at time_step=1e-11,2e-13 --samples 0 -j 2

| Figure | 10 ps | 1 ps (the deck) | 2 ps | 0.2 ps |
|---|---|---|---|---|
| delay_a_rise_ps | 20.301 | 20.004 | 20.013 | 20.007 |
| delay_b_rise_ps | 20.319 | 20.017 | 20.026 | 20.020 |
| delay_a_fall_ps | 18.775 | 17.930 | 17.953 | 17.930 |
| delay_b_fall_ps | 18.795 | 17.946 | 17.968 | 17.946 |
| skew_ps | 0.020 | 0.016 | 0.016 | 0.016 |
| edge_max_ps | 21.932 | 19.458 | 19.520 | 19.436 |
| largest skew_ps of 40 samples | | 0.812 | 0.817 | |

At the deck's 1 ps cap every delay lies within 0.023 ps of the 2 ps run and 0.004 ps of the 0.2 ps run, and the skew within 0.001 ps. The edge moves by 0.06 ps against 2 ps and 0.02 ps against 0.2 ps.
