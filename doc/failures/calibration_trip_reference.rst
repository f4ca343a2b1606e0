Calibration decisions against the comparator's trip point
=========================================================

The calibration bench judged each decision against the one comparator threshold that the run's own
decisions fitted best, so a loop error that was the same in every decision counted as none (design
review R33). The reference now comes from outside the decisions. After the last offset window en falls
at 9.3 us; from 9.365 us a switch holds clk low, so that nothing switches but the comparator, and the
bench forces the filter's outputs onto a differential ramp while it clocks the comparator itself, 39
strobes in each swap state. The trip point of each state is the bracket between the highest comparator
input decided low and the lowest decided high. The post step judges each decision against its own
state's trip point, counts those within 0.2 mV of it as close without judging them, and prints the fitted
threshold beside it.

Attempts
--------

1. One trip point, with swap low, and the outputs forced through 1 kOhm, the order of the filter's own
   output resistance, because a 1 Ohm and a 1 kOhm source had given trip points 0.11 mV apart on seed 1
   at slow_cold (-0.350 mV and -0.463 mV) and 0.02 mV apart on seed 2 (-0.650 mV and -0.666 mV), in a
   scratch bench with en low from the start that was not kept. In the calibration bench (``signoff sim
   signoff/dacsmoothingfilter.toml calibration --corner slow_cold --samples 2 -j 2`` on the netlists of
   commit b8b5f1d with the bench of commit 00bd1c8) no strobe of the ramp decided on either seed: comp
   stayed low on all 45 and the latch never reached half the supply, so the run gave no value. The
   differential input read 82% of the forced ramp. A scratch deck with en falling at 1 us (not kept)
   showed why: 60 ns after en falls the powered-down output stage has pulled both outputs to within 2 mV
   of vss, and behind 1 kOhm it holds the common mode low enough that the comparator's nmos input pair,
   which works at vdd/2, does not conduct.
2. The outputs forced through 1 Ohm. The scratch deck at slow_cold on nominal devices decided every
   strobe: low up to -0.10 mV and high from 0.00 mV, the latch reaching half the supply 1.36 ns to 2.55 ns
   after the clock rises. The same run showed the time-step guard too short, below. With the guard
   mended, seeds 1 to 4 at slow_cold on the netlists of commit 1a08d57 (``make calibration-seeds``, bench
   of commit 89c8d85, stopped after four seeds) judged one decision of seed 1 wrong: the first decision
   of the swapped search, at a comparator input of -0.609 mV, went high, while the trip point lay
   between -0.40 mV and -0.30 mV. The decisions themselves fitted one threshold between -0.82 mV and
   -0.61 mV. The trip point had been measured with swap low only, through the plain pair of swap gates.
3. A trip point in each swap state: a second ramp with swap held high through 20 Ohm. Seeds 1 to 4 at
   slow_cold (bench of commit eb2e2d7, stopped after four seeds) then gave no wrong decision, and the two
   states' trip points differed by -0.90, +0.29, +0.29 and +0.31 mV. At tt and fast_hot, seeds 1 and 2,
   they differed by 0.003 to 0.20 mV. This is the kick of the comparator's input pair through the swap
   gates that Comparator kick through the swap gates describes: each pair of gates leaves its own step
   in the difference, largest at slow_cold where the gates' resistance is highest, so the swapped
   search sees another threshold, and the decision of attempt 2 followed its own state's. Its effect on
   the calibrated offset is at most half the difference, under 0.5 mV on these seeds. Each run took about
   24 CPU minutes at slow_cold, 66,000 time points, 12,600 of them in the ramps with the clock running.
4. The clock held low through the ramps, which are strobed every 10 ns: 0.96 us of ramp in place of
   1.49 us, and no clock edges. The trip points moved by at most 0.1 mV, one ramp step (scratch deck on
   seeds 1 to 4 at slow_cold, not kept). The record of seeds 1 to 16 at slow_cold on this bench (commit
   42650f8) found the two states' trip points up to 2.4 mV apart (seed 11: +1.05 mV and -1.35 mV), beyond
   the ramp's fine steps, which ended at 1.5 mV; seed 16's swapped trip point then lay in a 0.5 mV step,
   and one decision inside that step counted as close.
5. The fine steps widened to 3 mV at 0.2 mV, 39 strobes a state. This is kept.

Decisions within 0.2 mV of their trip bracket are counted and printed as close_decisions, not judged:
0.1 mV for the output's movement while the comparator integrates after the held value is read, and 0.1 mV
for the kick's dependence on the source resistance.

Time-step guard
---------------

The fixed breakpoint trains (Comparator regeneration stepped over) sat at the strobe times that the
logic's waits give, so any change of the waits moved the strobes off them; in an earlier scratch run with
a guard on copies of the latch voltages the decisions were stepped at up to 365 ps. A sine of 500 ps gated
by the comparator clock's rise and decaying over 1 ns left steps of 71 ps in the scratch bench with en
low, and one of 250 ps left 37 ps there but 97 ps in the calibration at slow_cold (attempt 1), where
decisions near the threshold take longer than 1 ns to regenerate. Scaled by the comparator clock and by
the latch's remaining imbalance, the guard held every step of the regeneration to 37 ps, but the step that
crossed the comparator clock's rise, taken before the guard woke, reached 65 to 255 ps on seeds 1 to 4
(attempt 2). The guard now wakes with the clock edge before the strobe, while the logic holds strobe
high, and sleeps once the latch has decided: on seeds 1 to 4 at slow_cold every step of the first two
decisions was 37.6 ps or shorter (scratch deck, not kept).
