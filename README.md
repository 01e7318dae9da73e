# beitap

beitap is a library of matched layout primitives and an on-chip period-jitter tester in IHP SG13G2 1.2 V CMOS. The tester samples the cumulative distribution of a clock's period with an eight-tap delay line and a sense-amplifier flip-flop, and a Tcl post-processing package turns the tap table into a pass, fail or no-decision verdict.

This checkout holds the primitive library (the guard ring, the switched unit-load arrays for tap and fine steps, the current-starved delay stage, the common-centroid inverter pair, the bias block with its trim DAC, the sense-amplifier flip-flop and the tap decoder with the line input gate) and the tester's delay line, delay_line, laid out whole from them. The comparator inside the block, the tester's other benches and the post-processing are not built yet, and signoff/pending lists each of them.

## Tools

You need these on your path:

| Tool | Used for |
|---|---|
| `signoff` | DRC, LVS, extraction, corner and mismatch runs, and the comparison of every figure with its limit |
| Magic with the kit's magicrc | layout generators |
| ngspice | benches, run by `signoff` |
| Netgen and KLayout | LVS and DRC, run by `signoff` |
| tclsh 8.6 with tcllib | unit tests |
| GNU make | builds |

The PDK is ihp-sg13g2 under `$PDK_ROOT` (default /opt/pdk).

## Set-up

You build every layout, GDS and netlist with

    make

and run the unit tests with

    make test

The generators under layout/ read only the spec dicts in spec/primitives.tcl (and, for the delay line, spec/tester.tcl and the built primitives) and write build/mag/CELL.mag and build/gds/CELL.gds. Each one sources layout/cell.tcl, which opens and writes the cell, and layout/draw.tcl, the drawing engine of rectangles, contacted MOS rows, gate bars, tracks and via stacks. The hand-written subcircuits under netlist/ repeat the dict values, and `make test` compares the two.

## Sign-off

`signoff` is the project's sign-off tool. You run it from the project root on a configuration in signoff/:

    signoff run signoff/primitives.toml
    signoff run signoff/tester.toml

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints. The tester's rows come from the locked limits, copied into signoff/tester.limits.toml. The primitives' own rows are in signoff/primitives.limits.toml.

While you design, `signoff sim signoff/primitives.toml BENCH --corner slow` prints what one bench prints, and `--schematic` runs it on the hand-written netlist instead of the extracted one.

## Guard-ring check

`make check-rings` runs layout/ringcheck.tcl in Magic on every cell of the Makefile's PRIMITIVES and BLOCKS lists, and `magic -dnull -noconsole -rcfile $MAGICRC layout/ringcheck.tcl CELL ...` runs it on the cells you name (`-mag DIR` reads the .mag files from another folder). The check flattens build/mag/CELL.mag, writes it as CIF and takes each piece of diffusion under poly as one MOS finger. An NMOS finger must lie inside a closed p+ substrate ring, and a PMOS finger, which sits in an n-well, inside a closed n+ n-well ring. A ring is the tap diffusion of the right implant within 0.25 um of a contact cut on it, so it is open where its diffusion is cut or where two of its cuts are more than 0.50 um apart, which is the case when one cut is missing from a side. You get one line for each cell and a last line of PASS or FAIL that names every unguarded cell, with up to two of its fingers given in um. A missing, cut-off or garbled .mag file, a missing subcell, a cell with no diffusion, a cell whose spec dict lists a device type that its layout lacks and any error in the script all fail the check.

The faults check of `signoff run signoff/primitives.toml` applies tests/faults/guard_ring_removed.patch to a copy of the project, which leaves the substrate ring out of the delay_cell generator, and expects `make check-rings` to fail there with "delay_cell: unguarded".

## Cells

| Cell | Contents | Ports |
|---|---|---|
| guard_ring | closed p+ substrate ring and n+ n-well ring with contacts | vss, vdd |
| cap_array | cap_cmim units with NMOS bottom-plate switches to vss and end dummies | a, b, en, vss |
| delay_cell | inverting current-starved stage with its fixed MIM load, in its rings | in, out, vbn, vbp, vdd, vss |
| inv_pair_cc | two inverters interdigitated ABBA with end dummies | in_a, out_a, in_b, out_b, vdd, vss |
| bias_rppd | constant-gm reference with an rppd resistor, 5-bit mirror DAC, bias diodes and 4 pF of decoupling on each bias line | trim0 to trim4, vbn, vbp, vdd, vss |
| sa_dff | StrongARM latch and SR latch with differential D inputs | d, db, clk, q, qb, vdd, vss |
| tap_mux | 3-to-7 thermometer decoder with switch drivers, and the line input gate with run and cal | tap0 to tap2, en0 to en6, sut, loop, run, cal, line_in, vdd, vss |
| cap_fine | the fine unit pair: cap_array with a 1.15 um unit and a 1.2 um switch, about 0.6 of a tap pair's step | a, b, en, vss |
| delay_line | the tester's line: line input gate, 12 stages, 7 tap pairs, 63 fine pairs, bias and trim DAC, CLK buffer and cal inverter | sut, run, cal, tap0 to tap2, trim0 to trim4, fine0 to fine5, line, osc, vdd, vss |

One cap_array pair (two units, two switches, one enable) on two adjacent delay_cell nodes is one tap step of the line. The page Primitive benches under doc/ gives the results of delay_cell and cap_array, the page Primitive benches at the crossings their runs at the crossing corners, and each other primitive has a bench page of its own under doc/ (Inverter pair, Bias and trim DAC, Comparator, Tap decoder and line gate, Fine unit groups). The benches of cap_array and of the bias block's line estimate load their stages with bench/column_load.sp, the load of one column of the delay line with every unit off. The page Delay line describes the block, its layout and its trim bench. The block's dict is in spec/tester.tcl, and tests/blockcheck.test compares it with netlist/delay_line.spice.

## Folders

| Folder | Contents |
|---|---|
| spec/ | Tcl spec dicts and the dict-to-netlist comparison |
| layout/ | Magic Tcl generators |
| netlist/ | hand-written ngspice subcircuits |
| bench/ | ngspice decks with .measure, the control files of their picks, and bench/study/ with decks that CI does not run |
| signoff/ | configurations, limits and the pending list |
| tests/ | tcltest suites, cases written by the project in tests/cases/, files taken from elsewhere in tests/fixtures/ |
| doc/ | design review table and reports |

## Tests

`make test` runs tests/all.tcl, which prints a line for each failure and ends with a count such as `36 passed, 0 failed (0 of them listed misses), 0 skipped`. A test that fails and is kept as a known miss is listed in tests/misses.txt, still runs and is printed, and does not fail the run. The run fails on any other failure, on a skipped test, on a listed miss that now passes, and on tcltest output that it can't read, such as a test file that stops with an error or a missing summary line. tests/runner.tcl holds that verdict, and tests/runner.test tests it.

## Continuous integration

.ci/run installs what it needs, runs `make` and `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending. It fails when any of these fails.
