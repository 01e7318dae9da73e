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
     - The row delay_cell.line_full_ns (twelve fully-on stages, at most 2.7 ns at every corner) in signoff/primitives.limits.toml. The tester's trim_low row and the code-31 row at slow: not built yet.
   * - 2
     - Raising cal while the line holds an SUT period puts a third edge in the loop, which then runs at a third of its period and makes a 2 J_spec clock pass.
     - high
     - Enter calibration only from an empty line (run = 0 for 20 ns, then cal = 1, then run = 1), reject a period outside ±10 % of 2(d0 + d_inv), and discard the first eight comparisons afterwards.
     - Not built yet: the cal entry bench case and the post-processing test that rejects a third-mode period.
   * - 3
     - The comparator's timing offset (60 to 130 ps at tt) is left out when d0 is trimmed on the tap node, so every tap reads 1 and tables off centre give x_up - x_down of zero or less.
     - high
     - Define d_k as the SUT period at which q is 1 half of the time, centre through the comparator, and report no decision when x_up - x_down is zero or negative.
     - Not built yet: the sense and centring rows, the proof and the post-processing tests with equal and inverted edge counts.
   * - 4
     - Picosecond benches need a 10 ps time step, and 123 separate taps runs plus the rest take 70 minutes to 2.5 hours against 60.
     - high
     - Fewer devices in a 12-stage line, all eight codes in one transient, one trim search per sample, a nominal row for the load fault, and a CI share for each bench.
     - CI's own time. The primitive benches keep a 10 ps step, and one point is repeated at 2 ps (the primitive bench page). The tester's benches: not built yet.
   * - 5
     - With a 2.8 to 1 DAC range the coarse LSB near 4 ns is about 185 ps at fast, more than the 15 r fine range, so up to 47 ps of offset remains at a 5 ns SUT.
     - medium
     - A fifth fine bit (31 r), spread over node pairs with at most 16 units on a node.
     - Not built yet: the coverage and centring rows, and the DAC range rows of bias_rppd.
   * - 6
     - Noise on vbn and vbp moves every stage at once and adds about 3.4 ps coherently, which a bench with noise sources on the stage nodes only cannot see.
     - medium
     - 4 pF of MIM decoupling on each bias line, and trnoise sources on both bias lines sized from .noise of the bias network.
     - Not built yet: line_jitter and the static sizing test of the bias network.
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
     - The row cap_array.step_diff_pct (rise against fall within 1 % after four preconditioning edges) and cap_array.float_first_min_v, printed beside the steady-state figure. step_uniformity, cal_agreement and the cal bench's first-edge case: not built yet.
   * - 10
     - The trim search steps over its own stop. Taps 3 and 4 are only 10 ps apart, so one coarse step of about 145 ps at tt moves both from 0 to 1 together, and "tap 4 high while tap 3 stays low" is never seen. Fine codes only add delay, so they cannot go back. Code 31 must give 2.7 ns or less at slow, so it gives about 2.1 ns at tt by the case's estimate, and with a 5 ns SUT the clock arrives while the SUT is still high from edge n, q reads 1 at code 31 and the search stops at once.
     - high
     - From code 31, lengthen until tap code 4 reads 0, then until it reads 1. Step back one coarse code, then raise the fine code until tap code 4 reads 1 again. The rule is written into the trim description (the trim search page).
     - Not built yet: the trim search bench at SUT periods of 3, 4 and 5 ns.
