Noise estimate
==============

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise
from 0 to 2 MHz is an estimate. The noise bench freezes the filter in each phase with static clocks and
runs .noise on it. At the end of its integrating phase each integrator holds the variance that .noise
gives at its output up to 20 GHz, far above every closed-loop bandwidth. Each branch capacitor keeps kT/C
a side from the switches that open at the end of its sampling phase. These are white sequences at the
clock rate, and the charge equations carry each to the output with the hold of one clock. The output's
own noise below 2 MHz in each phase is added as it is. The switches' noise in the transfer phase is part
of the .noise totals, so no kT/C is counted twice (A Method to Minimize Output Noise in Cascade SC
Filters, section 2, treats the noise of a clocked stage as such continuous and sampled-and-held parts).
The code is python/dacsmoothingfilter/noise.py.

Treating the whole held output variance as a fresh error of the integrator's state each clock makes the
estimate pessimistic, since part of that variance is the virtual ground's own noise, which leaves with
the next phase. The figures are printed by the stretch row noise, which gates nothing.
