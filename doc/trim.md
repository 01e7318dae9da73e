# Trim search

The trim sets d0, the delay of the line at tap code 0, to the period of the clock that you want to measure. A 5-bit coarse code sets the bias current of every stage, and code 0 gives the longest d0. A 5-bit fine code switches unit-load pairs onto the line, one r for each step, and only ever adds delay. The search uses the tester itself, with the clock under test running, and reads q at tap code 4.

This page describes the search that the tester will use. The trim DAC, the fine centring and the tester are not built yet, and the search and its bench are listed in signoff/pending.

## Search

You run the search in four steps.

1. Set coarse code 31 and fine code 0.
2. Lower the coarse code one step at a time until the one-probability of q at tap code 4 is below 0.5.
3. Lower the coarse code further until that probability is above 0.5 again. This is the first upward crossing after d0 has passed half a period.
4. Step back one coarse code, so that d0 is just short of the period again, then raise the fine code one step at a time until the probability at tap code 4 is above 0.5.

The oscillation period in calibration mode must then confirm the result, with T_osc / 2 - d_inv within a quarter of the clock's period.

## Why q is read twice

Taps 3 and 4 are only r (about 10 ps) apart, but one coarse step moves d0 by 110 to 185 ps. One coarse step therefore takes both taps from 0 to 1 together, and a search that waits for tap 4 to be high while tap 3 stays low never stops. Fine codes cannot undo an overshoot, because they only add delay. The search therefore finds the crossing with the coarse code and then steps back before it uses the fine code.

The probability of q is periodic in d0. Code 31 must give 2.7 ns or less at slow, so d0 at code 31 is well below 2.5 ns at tt and fast (about 2.1 ns and 1.6 ns by estimate). With a 5 ns clock, the delayed edge then arrives while the clock is still high from the same edge, and q reads 1 at the start. Step 2 moves d0 past half a period first, so the search does not stop there.

## Bench

The trim search bench runs the search at clock periods of 3, 4 and 5 ns at each corner, and holds the trimmed d0 within r/2 of the period. It also runs at slow, where code 0 is 8 to 9 ns, to show that the search never locks at twice the period.
