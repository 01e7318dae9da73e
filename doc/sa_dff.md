# Comparator

sa_dff is the tester's phase comparator, a sense-amplifier flip-flop. A StrongARM latch compares the differential input d, db at the rising edge of clk, and an SR latch holds the decision while the StrongARM precharges. q is 1 when the rising edge on d came before the rising edge on clk.

## Design

The StrongARM has a clocked tail (6 um in two fingers), an input pair of 2.0 um, a cross-coupled NMOS pair of 2.0 um and a cross-coupled PMOS pair of 0.6 um, all at 0.13 um. Four PMOS of 0.6 um precharge both latch nodes and both integration nodes (side_d, side_db) to vdd while clk is low, so no decision leaves charge behind for the next one. A 0.5 um NMOS bridge between side_d and side_db, gated by clk, gives the losing latch node a path to the tail after the inputs have swapped. Without it the StrongARM stalled for a window about 1 ps wide around the threshold, because d and db finish their swing before the latch commits and the input device of the side that should fall is then off.

The output stage loads both latch nodes alike in every state. Each latch node drives one inverter (1.0 um PMOS, 0.3 um NMOS) and the gate of one push PMOS (1.0 um). When latch_d falls, push_q pulls q up directly and the inverter output set pulls qb down through a 1.2 um NMOS, and latch_db does the same for qb and q through reset. A cross-coupled pair of inverters (0.3 um PMOS, 1.2 um NMOS) holds q and qb while the StrongARM precharges. The NMOS keepers share their row and width with the pull devices. A first design drove a NAND latch straight from the latch nodes, and its threshold moved with the previous decision by 0.09 ps at tt and by more than 1 ps at slow. With this stage, at the sizes of the second pass, the threshold after a decision of 1 lay 0.16 ps from the one after a decision of 0 at slow on the hand-written netlist (scratch bisection of 18 runs each, 2026-12-23). The sense rows, which take each lead after a 0 and each lag after a 1, hold at every corner with the present sizes.

The layout places the StrongARM mirror-symmetric about its own axis. The input pair and the cross-coupled NMOS pair share one diffusion (latch_d, side_d, tail, side_db, latch_db), the precharge and cross-coupled PMOS share another (side_d, vdd, latch_d, vdd, latch_db, vdd, side_db), and the tail row sits below. The d-side nets run to Metal3 columns on the left and the db-side nets to mirror columns on the right, the latch columns 1.7 um from the axis and 1.3 um inside the side columns. The only asymmetry is the one crossing that cross-coupling needs (the latch_db gate wire lies one track below the latch_d one). Routing tracks are 0.9 um apart. The inverters and the output latch sit to the right, and the push PMOS row sits above the inverter PMOS row, whose gates continue through it. The inverter NMOS gates take the latch nodes from the NMOS cross wires and the inverter PMOS gates from the PMOS cross wires, so no pair of latch columns runs side by side between the two rows. The NMOS are inside a closed substrate ring and the PMOS inside a closed n-well ring, as in delay_cell. The cell extracts to 25 MOS fingers (13 NMOS, 12 PMOS) and covers 414 um2. The extraction puts 6.6 fF of wiring on latch_d and 2.18 fF between latch_d and latch_db.

## Ports

| Port | Direction | Function |
|---|---|---|
| d | input | data, from the D buffer, rises with the SUT edge n + 1 |
| db | input | complement of d from the same common-centroid buffer |
| clk | input | clock, from the CLK buffer on the tap node |
| q | output | 1 when d rose before clk |
| qb | output | complement of q |
| vdd, vss | supply | 1.2 V and ground |

d is the data pin and clk the sampling pin. Exchanging them, as the tester's planted fault does, turns "d before clk" into "clk before d", so q reads the opposite of the true order.

## Bench

bench/sa_dff.sp drives d, db and clk from ideal sources with 100 ps ramps through three equal shaping inverters (6 um PMOS, 3 um NMOS), and loads q and qb with one small inverter each. At tt the 10 to 90 % edges at the cell's pins are 29.0 ps on d and 43.5 ps on clk on the extracted netlist (run of Results), since clk carries the larger pin load.

The bench compares once every 3 ns with a 50 % duty cycle on clk and on d. In the tester, clk is the buffered tap node, whose period is the SUT period of 3 to 5 ns (the architecture, Ports of the tester), so clk stays high for at least 1.5 ns, and the bench runs at the shortest of these periods. A 1 ns period left clk high for only 500 ps, and a comparison near the threshold at slow that had not resolved by then was reset by the precharge and read as undecided. Comparison i has its clk edge at 0.3 ns + 3i ns, and d falls again 1.5 ns after that edge, when clk falls. The control block sets the start, the period and the release of d, and derives every measure window, read time and stop time from them. "d leads clk by t" means that the crossing of d and db comes t before clk crosses vdd/2, both measured at the pins in the same run. A decision is read 50 ps before the next clk edge: q above 0.8 vdd with qb below 0.2 vdd is 1, the reverse is 0, and anything else is undecided and fails.

The offset is found by bisection over 17 short transients of 6.3 ns. Each run holds two comparisons, a lag of 300 ps that decides 0 and then the comparison under test, so the offset is taken with the same history as the sense leads. The first two runs are the ends of a 300 ps bracket, and each further run halves it. bench/sa_dff_picks.ctl brackets the offset between the least source lead read as 1 and the greatest read as 0. It fails the figure (1000 ps) when the bracket is inverted or wider than 0.1 ps, or when a run is undecided outside it, and otherwise refers the bracket's middle to the pins through the path measured in the runs within 0.5 ps of it. That path moves by about 1 ps with the lead, because the clk edge couples into d and db.

One further transient of 21.3 ns runs six comparisons after a lag that decides 0: a lead 1 ps above the offset, a lag 1 ps below it, the same two again, then a lead and a lag of 1 ps taken literally. Each lead therefore follows a 0 and each lag follows a 1. The source leads are corrected pass by pass, up to four transients, until every pin lead is within 0.05 ps of its target, and the picks fail every sense figure when one misses by more than 0.1 ps. The same file takes the worse lead and the worse lag, and the slower of the clk-to-q delays of the two leads (q rising) and the two lags (q falling).

| Figure | Row | Reading |
|---|---|---|
| offset_ps | -65 to 65 ps | lead at which q changes |
| sense_lead | at least 1 | worse q of the leads 1 ps above the offset |
| sense_lag | at most 0 | worse q of the lags 1 ps below the offset, undecided read as 1 |
| sense_pin_lead, sense_pin_lag | printed | q at +1 ps and -1 ps at the pins, taken literally |
| clk_q_ps | at most 300 ps | slower clk-to-q of the sense comparisons |

The sense rows hold the comparator's resolution of 1 ps about its own offset, not at the literal pin leads. The offset adds to the tester's constant Δ, which cancels in every tap difference (the architecture, Operating principle), so the 1 ps resolution about the offset is what the tester needs. The literal figures stay printed. The offset could not be brought under 1 ps at any corner (see Offset by design), so d leading clk by 1 ps and lagging by 1 ps both read 1.

The deck caps the time step at 2 ps through the parameter time_step. A 10 ps cap moved the offset by 0.70 ps at tt against a 2 ps cap.

## Results

The runs named build/dev/sa_dff.toml used a configuration outside the repository that held the three corners, the benches and the rows of this page as signoff/primitives.toml holds them, so `signoff sim signoff/primitives.toml sa_dff ...` with the same options runs the same decks on the same netlists. The whole-library run `signoff run signoff/primitives.toml` at commit 1c4835b, on 2026-12-23, gave the same row figures on the extracted netlists.

These figures come from

    make build/gds/sa_dff.gds
    signoff run build/dev/sa_dff.toml

run on 2026-12-23 on the extracted netlist of the layout, with the bench and picks file of this page. DRC, LVS and the guard-ring check (layout/ringcheck.tcl) pass.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| sa_dff.offset_ps | -37.693 | -53.622 | -26.913 | -65 to 65 |
| sa_dff.sense_lead | 1 | 1 | 1 | at least 1 |
| sa_dff.sense_lag | 0 | 0 | 0 | at most 0 |
| sa_dff.sense_pin_lead | 1 | 1 | 1 | printed |
| sa_dff.sense_pin_lag | 1 | 1 | 1 | printed |
| sa_dff.clk_q_ps | 348.9 | 625.0 | 208.8 | at most 300 |

The offset and both sense rows hold at every corner, and the bisection decides every run at slow. The clock-to-q row holds at fast only. In each corner the slower decision is q rising.

The crossings, run once on the extracted netlist on the same day:

| Run | offset_ps | sense_lead | sense_lag | clk_q_ps |
|---|---|---|---|---|
| `signoff sim build/dev/sa_dff.toml sa_dff --corner slow --at temp=-40` | -51.129 | 1 | 0 | 908.9 |
| `signoff sim build/dev/sa_dff.toml sa_dff --corner fast --at vdd=1.08 --at temp=125` | -37.548 | 1 | 0 | 335.5 |

On the hand-written netlist (`signoff sim build/dev/sa_dff.toml sa_dff --corner CORNER --schematic`, same day) the clock-to-q row holds at tt and fast:

| Figure | tt | slow | fast |
|---|---|---|---|
| offset_ps | -35.762 | -50.266 | -25.608 |
| sense_lead, sense_lag | 1, 0 | 1, 0 | 1, 0 |
| clk_q_ps | 242.8 | 422.3 | 150.0 |

You run the bench with

    signoff sim signoff/primitives.toml sa_dff --corner tt

On one thread, signoff sim on the extracted netlist took 28.3 s at tt, 28.1 s at slow and 27.6 s at fast (three corners started at once on the shared machine, 2026-12-23).

## Offset by design

The first aim was an offset under 1 ps at every corner, so that the rows could hold at the literal pin leads. A sizing sweep on the hand-written netlist with the first (NAND) output stage, one comparison from the operating point and 70 ps source edges, moved the offset only between -33 and -47 ps at tt, over tail widths of 2 to 16 um, input pairs of 1 to 8 um, cross-coupled NMOS of 0.5 to 2 um and precharge and cross-coupled PMOS of 0.3 to 1 um. At the sizes chosen then it was -40 ps at tt, -55 ps at slow and -30 ps at fast. The latch integrates the input current from the moment the tail turns on until the cross-coupled pair regenerates, about 80 ps at tt, so it effectively samples d and db some 35 to 40 ps after clk crosses vdd/2, when d and db have already finished their swing. Sizing shortens that window only slightly, and a static voltage offset cannot move it by tens of picoseconds. An offset under 1 ps would need a delay of about 40 ps in the d path inside the cell, which no sizing of the StrongARM gives.

## Hand checks

The sense and clock-to-q checks below were made on the second pass's sizes and layout with the 1 ns bench, and were not repeated for the design on this page.

**Sense.** A scratch copy of the extracted tt run of 2026-12-23 with d and db exchanged at the cell gave q = 1 for a lag of 141.3 ps and q = 0 for a lead of 159.4 ps, the reverse of the normal run. The picks found the bracket inverted and printed offset_ps = 1000, sense_lead = -1 and sense_lag = 1, so a swapped sense fails every gated row.

**Clock-to-q.** A scratch transient on the extracted tt netlist of 2026-12-23, with d leading clk by 49.4 ps at the pins (91 ps above the offset), measured from clk at vdd/2 to each node at vdd/2. The hand estimates take each node's capacitance from the extraction plus gate and junction capacitance of about 1.5 fF a um, and the current of the device that drives it.

| Stage | Measured | Hand estimate | Basis |
|---|---|---|---|
| clk to side_d | 28 ps | 20 ps | 6.5 fF discharged by 0.6 V at about 200 uA through input_d and the tail |
| side_d to latch_d | 44 ps | 62 ps | 18 fF discharged by 0.6 V at about 175 uA through cross_n_d and input_d |
| latch_d to set | 80 ps | 38 ps | 9.6 fF charged by 0.6 V at about 150 uA through the 1.0 um inverter PMOS |
| set to qb | 61 ps | 22 ps | 9 fF discharged by 0.6 V at about 250 uA, pull_qb less the keeper PMOS |
| qb to q | 21 ps | 13 ps | 8.5 fF charged by 0.6 V at about 400 uA through keep_q_p and push_q |
| clk to q | 234 ps | 155 ps | sum |

The total and four of the five stages agree within a factor of 2. The set to qb stage does not: the estimate takes set as a step, while set rises over about 60 ps because latch_d falls slowly below the inverter's threshold. The measured stages also show that push_q does not lift q before qb falls, because keep_q_n (1.2 um, gate qb still high) is stronger. The 411 ps of the row at tt, 1 ps about the offset, is regeneration from a small start on top of these 234 ps.

**Second simulation.** The tt point of Results repeated on the extracted netlist with `signoff sim build/dev/sa_dff.toml sa_dff --corner tt --at time_step=1e-12` (2026-12-23) gave an offset of -37.715 ps against -37.693 ps at the 2 ps cap, a clock-to-q of 349.9 ps against 348.9 ps, and the same sense figures.

**Regeneration at slow.** A scratch transient of the hand-written netlist at slow (2026-12-23) with the sizes of this page, d lagging clk by 50.6 ps at the pins (0.3 ps below the offset), shows where the time goes. Both latch nodes fall together to about 0.5 V within 160 ps of the clk edge, and there the split grows from 41 mV at 240 ps to 131 mV at 400 ps, a time constant of about 140 ps. At that common level both inverter outputs rise part way, so the inverters load the latch nodes near their own threshold. The same scratch run with the second pass's sizes showed 64 ps for the same stretch, with the latch nodes near 0.57 V. Neither reaches the 300 ps row at slow, since a comparison 1 ps from the threshold starts this stretch with a split of a few tens of mV.

## Attempts

Each attempt was run on 2026-12-23 with the bench of this page. The sweeps ran scratch copies of the bench deck on the hand-written netlist (one transient per comparison, bisection to 0.01 ps, lead after a 0 and lag after a 1).

| Attempt | Change | tt clk_q_ps | slow clk_q_ps | Result |
|---|---|---|---|---|
| Sizing sweep | cross pairs 1 to 4 um, tail 1 to 6 um, bridge 0 to 2 um, side precharge on or off, with the NOR latch or a ratioed latch | 321 (schematic, NOR latch, one point) | 448 to 577 (schematic) | The StrongARM alone took 330 to 460 ps at slow to reach a 0.54 V split at the offset + 1 ps. |
| Output stage | ratioed cross-coupled latch, NMOS push, and push PMOS from the latch nodes (this page), on a 1.5 um pair with 1.0 um PMOS | 246 to 300 (schematic) | 400 to 460 (schematic) | The push PMOS stage was fastest. Leaving out the side precharge moved the threshold by 0.7 ps with the previous decision at slow, so it stays. |
| Layout | push row above the inverter PMOS row, keepers as single-finger rows, tracks 0.55 then 0.9 um apart, keeper PMOS 0.5 then 1.0 um | 425, 406, 411 (extracted) | bisection failed each time (6, 6, 4 undecided runs) | Second pass, 1 ns bench. |

The third pass moved the bench to 3 ns and measured each change at slow. The sweeps ran scratch copies of the 3 ns bench at slow on the hand-written netlist, one variant a run, each from a base with 0.3 um keepers unless stated (2026-12-23).

| Attempt | Change | slow clk_q_ps | Result |
|---|---|---|---|
| 3 ns bench | second-pass sizes | 466.2 (schematic) | The slow bisection now decides, offset -54.6 ps. |
| Keepers | NMOS and PMOS keepers 0.3 um, then NMOS 0.15 um | 427.2, 421.4 (schematic) | push_q lifts q before qb falls. The NMOS keepers share the pull row in the layout, so they stay 1.2 um. |
| One size at a time | tail 8 um, input pair 3 um, cross NMOS 3 um or 0.75 um, cross PMOS 2 um or 0.5 um, all precharge 0.3 um, no side precharge, no bridge, output stage halved, pull 2.4 um | 410.3, 399.7, 445.5, 465.8, 447.7, 425.7, 426.0, 404.5, 1241 (stall), 414.8, 433.6 (schematic) | Input current helps a little, and no size moves the figure much. |
| Load on the latch nodes | 5 fF to ground on each, then on the best point below 3 fF on each or 1.5 fF between them | 543.0, then 423.4 and 468.7 against 350.0 (schematic) | Capacitance between latch_d and latch_db costs about 80 ps a fF at slow, three times as much as capacitance to ground. |
| Separate widths | tail 8 um, input pair 3 um, cross NMOS 1.0 um, cross PMOS 0.6 um, precharge 0.3 um, inverter 0.4 / 0.2 um, push 1.0 um, pull 0.8 um, keepers 0.15 um, and with tail 12 um and input 5 um | 350.0, 341.9 (schematic) | Best schematic figures, still above 300 ps. They need rows that the layout shares and strips narrower than the 0.3 um of a contacted finger. |
| Sizes the layout can draw | input pair = cross NMOS, precharge = cross PMOS, pull = NMOS keeper 1.2 um, inverter NMOS 0.3 um, inverter PMOS and push 0.6 or 1.0 um, tail 4 or 6 um | 436.6, 448.1, 422.3 (schematic) | The last (this page) was kept. An inverter of 0.3 / 0.6, 0.3 / 0.3 or 0.6 / 0.6 um gave 473.1, 452.6 and 444.5. |
| Layout routing | inverter PMOS gates fed from the PMOS cross wires instead of two Metal3 columns 0.51 um apart, then latch columns moved from 2.3 to 1.7 um off the axis | 677.4 (extracted, second-pass sizes) | latch_d to latch_db fell from 2.71 to 1.98 fF, latch_d to side_d from 1.46 to 0.79 fF. Tracks 1.5 um apart took the coupling only to 1.88 fF and were not kept. |
| Layout with the kept sizes | this page | 625.0 (extracted) | latch_d to latch_db 2.18 fF. The rest of that coupling does not come from the Metal2 tracks, and was not located further. |

The next step, not drawn, is a mirror layout with the d-side output stage on the left and the db-side one on the right, separate rows for the keepers and for the input and cross NMOS, and the cross connections of the two pairs kept within the core. Its sizes gave 350 to 380 ps at slow on the hand-written netlist, so it would still miss the row at slow.

An isolated pair of cross-coupled inverters regenerates with a time constant of 41 to 47 ps at slow (ss, 1.08 V, 125 C) for widths of 1 to 4 um, since its metastable point leaves both devices near threshold. The loaded StrongARM of this page showed 67 ps on the hand-written netlist and about 120 ps on the extraction. A 1 ps change of lead splits the latch nodes by about 40 mV where they meet, so at slow the regeneration alone takes about 5 time constants, more than the 300 ps row.

## Open items

- clk_q_ps misses its 300 ps row at tt (348.9 ps) and at slow (625.0 ps), and at both crossings (908.9 and 335.5 ps). It holds at fast (208.8 ps). No sizing tried here brought the hand-written netlist under 340 ps at slow.
- keep_q_n and keep_qb_n share their diffusion and width with pull_q and pull_qb, and at 1.2 um they hold q against push_q until qb falls. A narrower keeper needs its own row.
- About 1.9 fF of the 2.18 fF between latch_d and latch_db has not been traced to a shape of the layout.
