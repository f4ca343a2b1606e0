Calibration stops on seeds 12 and 14
====================================

The first calibration record of seeds 9 to 16 at slow_cold (commit 42650f8, ``make calibration-seeds``)
gave no figures for two seeds, each stopped on a time step too small with the trouble reported at node inp:

* Seed 14 at 325.76 ns, 0.76 ns after the clock's rising edge during start-up, as ph2 began to fall.
  Waveforms of the input pins, the sampling plates, isolate, the phases and vcmo up to the stop show
  nothing that the same edge does not do in every clock. A deck cut at 0.34 us, run on seeds 1 to 14 at
  slow_cold, stopped on seed 14 at the same time with the calibration's chgtol of 5e-14 and ran through on
  every seed at the default 1e-14 and, separately, at reltol 1e-4. The stop was the step control's at
  the loose charge floor, as the note on the filter decks' tolerances found at 1e-13.
  Fix: the calibration and the untrimmed record, which share one top, keep the default chgtol, at 29%
  more time points in start-up.
* Seed 12 at 9.30075 us, 0.75 ns into the falling edge of en that starts the trip ramps, the same kind of
  stop that seed 7 met on the rising edge. Fix: the breakpoint guard of the rising edge, every 80 ps over
  10 ns, also covers the falling edge; nothing before the edge is read after it.

Neither fix was run on the whole calibration of its seed; the record's 16 seeds were not run again.
