Design review
=============

The design review of the tester found its first cases in the plan before design work, and a second set of cases was raised later by reading the plan. This table keeps each finding, its failing case, its severity, the fix that the design carries, and the test or run that covers it. "Not built yet" means that the part or the bench does not exist in this checkout, and signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 40-stage line with two thirds of each node in MIM is at least 5.2 ns at slow (ss, 1.08 V, 125 °C), so d0 can never reach 3 ns, nor 4 ns at slow.
     - high
     - Twelve stages of about 330 ps with the same switched capacitance. Trim code 31 must reach 2.7 ns or less at slow.
     - The row delay_cell.line_full_ns (twelve fully-on stages, at most 2.7 ns at every corner) in signoff/primitives.limits.toml, and the tester's trim_low row and its own trim_low_margin row (code 31 at most 2.7 ns at slow) in the trim bench on the extracted delay_line. With the 7.4 um stage load both missed at slow (3.335 ns). With the 5.4 um load, sized with the block's loads counted (Delay line, Stage load), code 31 is 2.623 ns at slow and both rows hold.
   * - 2
     - Raising cal while the line holds an SUT period puts a third edge in the loop, which then runs at a third of its period and makes a 2 J_spec clock pass.
     - high
     - Enter calibration only from an empty line (run = 0 for 20 ns, then cal = 1, then run = 1), reject a period outside ±10 % of 2(d0 + d_inv), and discard the first eight comparisons afterwards.
     - The tap_mux rows line_hold_high and line_hold_low (with run = 0 the line input stays within 10 % of vdd of vss whatever sut, loop and cal do, at every corner). The cal entry bench case and the post-processing test that rejects a third-mode period: not built yet.
   * - 3
     - The comparator's timing offset (60 to 130 ps at tt) is left out when d0 is trimmed on the tap node, so every tap reads 1 and tables off centre give x_up - x_down of zero or less.
     - high
     - Define d_k as the SUT period at which q is 1 half of the time, centre through the comparator, and report no decision when x_up - x_down is zero or negative.
     - The sa_dff row comparator_offset, which measures the comparator's own timing offset at every corner (the comparator bench page). The tester's sense and centring rows, the proof and the post-processing tests with equal and inverted edge counts: not built yet.
   * - 4
     - Picosecond benches need a 10 ps time step, and 123 separate taps runs plus the rest take 70 minutes to 2.5 hours against 60.
     - high
     - Fewer devices in a 12-stage line, all eight codes in one transient, one trim search per sample, a nominal row for the load fault, and a CI share for each bench.
     - CI's own time. The primitive benches keep a 10 ps step, and one point is repeated at 2 ps (the primitive bench page). The tester's benches: not built yet.
   * - 5
     - With a 2.8 to 1 DAC range the coarse LSB near 4 ns is about 185 ps at fast, more than the 15 r fine range, so up to 47 ps of offset remains at a 5 ns SUT.
     - medium
     - A fifth fine bit (31 r), spread over node pairs with at most 16 units on a node. Findings 11, 12 and 20 later replaced this with a DAC range of at least 3.25 and six fine bits of a smaller unit.
     - The bias_rppd rows dac_range (I(31) / I(0) of the starving-device replicas at least 3.25 at every corner) and dac_monotonic (the least of the 31 code steps at least half the mean step). The trim-code study of the bias page measures the coarse LSB near 5 ns at 408 ps at tt and 423 ps at fast on the bare line, above the architecture's estimate, and signoff/pending lists it. The coverage and centring rows: not built yet.
   * - 6
     - Noise on vbn and vbp moves every stage at once and adds about 3.4 ps coherently, which a bench with noise sources on the stage nodes only cannot see.
     - medium
     - 4 pF of MIM decoupling on each bias line, and trnoise sources on both bias lines sized from .noise of the bias network.
     - The bias_rppd rows decouple_vbn and decouple_vbp (each line within 10 % of 4 pF at every corner), and the noise densities and integrated noise of vbn and vbp from .noise, printed at every corner for the jitter bench. line_jitter and the static sizing test of the bias network: not built yet.
   * - 7
     - A transmission gate in series with each unit reaches 1.8 MΩ at ss, 1.08 V, -40 °C, so the switched charge and r follow the MOS corner.
     - medium
     - An NMOS switch from the bottom plate to vss, R_on C_u below 2 % of a stage, the switch charge counted in C_u, and the off state checked for forward bias.
     - The rows cap_array.ron_cu_pct, cap_array.step_rise_ps, cap_array.step_fall_ps and cap_array.float_steady_min_v at every corner, and the same bench at the two crossings (the crossing report). At ss, 1.08 V, -40 °C the off plate reaches -0.377 V against the row's -0.3 V; that miss is listed, and the second switch that would hold the plate is not built yet. r at the cold crossing after trimming: not built yet.
   * - 8
     - The one-probability rises again at d0 = 2 T. At slow, code 0 is 8 to 9 ns, so a search from code 0 stops at 2 T and measures two periods.
     - medium
     - Start the search at code 31, lengthen to the first upward crossing, and confirm d0 within T/4 by the oscillation period.
     - Not built yet: the trim search test at slow and the post-processing test that rejects a 2 T calibration.
   * - 9
     - Seven tap pairs stacked on one node pair make the steps grow by about 5 % each, and unsettled floating plates make rising and falling steps differ by 12 % on the first edges.
     - medium
     - One pair on each node pair along the interior of the line, and four preconditioning edges before any measurement.
     - The row cap_array.step_diff_pct (rise against fall within 1 % after four preconditioning edges) and cap_array.float_first_min_v, printed beside the steady-state figure. The block dict's rule of one tap pair on each node pair, checked against the netlist by tests/blockcheck.test, and the delay_line layout, which gives each node pair its own column. step_uniformity, cal_agreement and the cal bench's first-edge case: not built yet.
   * - 10
     - The trim search steps over its own stop. Taps 3 and 4 are only 10 ps apart, so one coarse step of about 145 ps at tt moves both from 0 to 1 together, and "tap 4 high while tap 3 stays low" is never seen. Fine codes only add delay, so they cannot go back. Code 31 must give 2.7 ns or less at slow, so it gives about 2.1 ns at tt by the case's estimate, and with a 5 ns SUT the clock arrives while the SUT is still high from edge n, q reads 1 at code 31 and the search stops at once.
     - high
     - From code 31, lengthen until tap code 4 reads 0, then until it reads 1. Step back one coarse code, then raise the fine code until tap code 4 reads 1 again. The rule is written into the trim description (the trim search page).
     - Not built yet: the trim search bench at SUT periods of 3, 4 and 5 ns.
   * - 11
     - With a 2.8 to 1 DAC range, code 0 reaches only about 4.5 ns at fast, and both ends of the trim range meet 3 and 5 ns with no margin.
     - high
     - Code 31 at most 2.7 ns at slow and code 0 at least 5.2 ns at fast, so the DAC range I(31) / I(0) is at least 3.25.
     - The bias_rppd rows dac_range (at least 3.25 at every corner), line_code31 (twelve delay_cell stages biased at code 31 at most 2.7 ns) and line_code0 (at code 0 at least 5.2 ns), at tt, slow and fast on the extracted netlists. Run once at the crossings, line_code31 is 3.40 ns at ss, 1.08 V, -40 °C and line_code0 3.50 ns at ff, 1.08 V, 125 °C, and signoff/pending lists both. On the extracted delay_line with the 5.4 um stage load the trim bench holds trim_low, trim_high and both margin rows at tt, slow and fast: code 31 is at most 2.623 ns (at slow) and code 0 at least 5.467 ns (at fast). The line estimates of line_code31 and line_code0 carry the load of the line's columns (bench/column_load.sp).
   * - 12
     - Fine units stacked on one node pair make each bit worth more than its weight, so the fine code skips ranges of d0 and the centring misses by up to 2 r.
     - high
     - A fine LSB of about 0.55 r to 0.65 r, six bits, each bit's units spread one per node pair before any node pair takes a second, no larger shared cap_cmim, and a step of at most 0.9 r at every major carry.
     - cap_fine, whose fine_ratio rows hold its step between 0.55 and 0.65 of a tap pair's at tt, slow and fast, and the block dict's spread rule (each bit's pairs differ by at most one between node pairs, checked by tests/blockcheck.test with a stacked bit that must fail). The fine_step, centring and coverage rows: not built yet. The coarse LSB near 5 ns at fast is 529 ps on the extracted line (Delay line, Results), which signoff/pending lists against the coverage row.
   * - 13
     - At a 2 ns input period a tap pair is quiet for only about 70 ps, so a code change inside the taps transient shifts an edge in flight by up to 5.9 ps.
     - high
     - Each code change timed into its own pair's quiet window at the 4 ns period, the delay measured on the second rising edge after the change, and the sequence accepted where its steps match single-code runs within 0.15 ps.
     - Not built yet: the taps bench and its comparison with single-code runs. The tap decoder's settling time from a tap input edge is printed by the tap_mux bench (tap_mux bench page).
   * - 14
     - A transistor-level run of the whole trim search takes about 29 minutes on one core for three corners.
     - medium
     - The search is Tcl in the post-processing package, tested on each corner's one-probability law, and only the reads that decide are confirmed at transistor level.
     - Not built yet: the trim procedure, its tests and the decisive-read rows.
   * - 15
     - With the search transients and a 2 ns period a taps run costs about 25 s, and the mismatch samples with the comparator take about 39 minutes.
     - medium
     - Samples reuse their corner's nominal codes where five samples show the step deviation unchanged within 0.5 points, samples may run on the delay line alone, and one extracted taps run is timed before the shares are final.
     - Not built yet: the taps bench and its timing. CI's own time covers the primitives' benches.
   * - 16
     - A fine code computed from the design LSB leaves d0 about 3 r short at fast, because the fine array's own load takes about 9 % off r.
     - medium
     - The taps search measures d0 at its computed codes and corrects the fine code until d0 is within r/2.
     - Not built yet: the centring row and the decisive-read rows.
   * - 17
     - The jitter share was sized on a schematic run, while the extracted line with its CLK buffer costs about three times as much.
     - medium
     - Jitter 10 minutes and cal, trim, power and sense 8 minutes, with one extracted jitter corner timed before the share is final.
     - Not built yet: the jitter bench and its timing.
   * - 18
     - Fine units that share a switch change the bottom plate's capacitance by a few tenths of a femtofarad, which makes the 31 to 32 carry about 1.5 r.
     - high
     - A shared switch only where an extracted bench of groups of 1, 2 and 4 units holds the charge per unit within 0.5 %, otherwise unary groups of eight pairs for the top bits.
     - The group bench bench/cap_group.sp with the cells cap_fine2 and cap_fine4 and the rows group2_charge and group4_charge (charge per unit of a group against separate cap_fine pairs, at most 0.5 % at tt, slow and fast on the extracted netlists). They miss by 5 to 8 % (Fine unit groups), signoff/pending lists both, and no switch is shared in delay_line: every fine unit has its own switch in its own cap_fine cell. The fine_step row: not built yet.
   * - 19
     - A hold switch on every off plate adds about 64 fingers, and the taps samples then take about 24 minutes against their 20-minute share.
     - medium
     - Any hold switch is counted in the finger budget, and the DAC and the decoder are drawn with as few fingers as their matching allows.
     - The extracted finger counts in the primitives' bench pages: bias_rppd 30 and tap_mux 61, against the first estimate of 86 for the DAC and the decoder together. delay_line extracts to 343 fingers (Delay line, Layout), above the plan of about 220, and signoff/pending lists the finger count, since the group bench refused shared fine switches. No hold switch is drawn yet.
   * - 20
     - A fine LSB of 0.5 r gives 335 ps of range against a coarse LSB of 352 ps at fast and 5 ns, so the coverage row fails at the low end of the planned window.
     - medium
     - A fine LSB of about 0.55 r to 0.65 r, with coverage computed from the r measured at each corner with the fine array's load.
     - Not built yet: the coverage row.
   * - 21
     - Near the trimmed point the loop edge meets the next SUT edge in the select gate, so each edge's delay follows the period before it.
     - high
     - Not designed yet.
     - cal_agreement, unmet and listed in signoff/pending.
