Calibration decisions against the comparator's trip point
=========================================================

The calibration bench judged each decision against the one comparator threshold that the run's own
decisions fitted best, so a loop error that was the same in every decision counted as none (design
review R33). The reference now comes from outside the decisions: after the last offset window en
falls at 9.3 us, and the bench forces the filter's outputs onto a differential ramp while it clocks
the comparator itself, 45 strobes from 9.4 us. The trip point is the bracket between the highest input
decided low and the lowest decided high. The post step judges each decision against it, with the
held output reversed for the swapped search, and prints the fitted threshold beside it.

Attempts
--------

1. Outputs forced through 1 kOhm, the order of the filter's own output resistance, because a 1 Ohm
   and a 1 kOhm source had given trip points 0.11 mV apart on seed 1 at slow_cold (-0.350 mV and
   -0.463 mV) and 0.02 mV apart on seed 2 (-0.650 mV and -0.666 mV), in a scratch bench with en low
   from the start that was not kept. In the calibration bench, ``signoff sim
   signoff/dacsmoothingfilter.toml calibration --corner slow_cold --samples 2 -j 2`` on the netlists
   of commit b8b5f1d with the bench of commit 00bd1c8, no strobe of the ramp decided on either seed:
   comp stayed low on all 45, and the latch never reached half the supply, so the run gave no value.
   The differential input read 82% of the forced ramp. A scratch deck with en falling at 1 us (not
   kept) showed why: 60 ns after en falls the powered-down output stage has pulled both outputs to
   within 2 mV of vss, and through 1 kOhm it holds the common mode low enough that the comparator's
   nmos input pair, which works at vdd/2, does not conduct.
2. Outputs forced through 1 Ohm. The same scratch deck, at slow_cold on nominal devices, decided
   every strobe: low up to -0.10 mV and high from 0.00 mV, the latch reaching half the supply 1.36 ns
   to 2.55 ns after the clock rises. This is kept. The kick's dependence on the source, 0.11 mV at
   most in the two seeds above, is covered by the allowance below.

Decisions within 0.2 mV of the trip bracket are counted and printed as close_decisions, not judged:
0.1 mV for the output's movement while the comparator integrates after the held value is read, and
0.1 mV for the kick's dependence on the source resistance.

Time-step guard
---------------

The same run showed the guard of the time step too short. The fixed breakpoint trains (Comparator
regeneration stepped over) sat at the strobe times that the logic's waits give, so any change of the
waits moved the strobes off them; in an earlier run with a guard on copies of the latch voltages the
decisions were stepped at up to 365 ps. A sine of 500 ps gated by the comparator clock's rise and
decaying over 1 ns left steps of 71 ps in the scratch bench with en low, and one of 250 ps 37 ps
there but 97 ps in the calibration at slow_cold (attempt 1 above), where decisions near the threshold
take longer than 1 ns to regenerate. The guard now scales a 250 ps
sine by the comparator clock and by the latch's remaining imbalance, so it holds the step from the
clock's rise until the latch has decided, wherever the strobe falls, and vanishes after. In the scratch
deck every ramp strobe was stepped at 37 ps at most, against the 50 ps that the post step allows.
