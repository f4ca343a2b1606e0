Comparator strobe at the end of ph1
===================================

The comparator was clocked by strobe AND NOT clk through kit cells, so it fired on the falling clock
edge at the end of ph1. ph1e, ph1 and ph2 switch 0.3 to 0.8 ns after that edge, inside the
comparator's decision of 1.44 ns at tt and 2.10 ns at slow_cold at 0.2 mV of overdrive. In the
record of seeds 1 to 8 at slow_cold (Calibration records, commit 8600d2a), seeds 2 and 4 ended one
code below the code that the rounded average gives from each seed's own null (14 against 15 and 13
against 14), leaving 1.51 and 1.77 mV (Design review, R23).

Cause
-----

The switching steps of the phases reach the held output and the comparator inputs while the latch
is still deciding, and they enter the decision as signal. The swapped search cancels the
comparator's own offset, but not an error in what the comparator reads.

Fix
---

A delay line of its own, strobe_delay, gives the comparator a copy of the clock that rises about
6 ns into ph1: a NAND of clk and en drives an rppd of about 64 kOhm into a 150 fF cap_cmim, and a
long-channel sense inverter and an output inverter follow. The kit inverter and AND gate of the IP
top gate it with the logic's strobe, so the comparator still fires once in each strobe cycle and
resets at about 19 ns, in ph2. The RC spreads about 1.47 to 1 over the res and cap corners, while
ph1 itself starts later at slow_cold, so the firing time against ph1 spreads far less.

The strobe bench drives the clock generator with the filter's phase loads, the delay line, the kit
gates and the comparator. ``signoff sim signoff/dacsmoothingfilter.toml strobe --corner
tt,slow_cold,fast_hot --samples 3 -j 2`` at commit 2c84d5e (schematic, nominal devices and seeds 1
to 3 of the block bench) printed these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Row
   * - comparator clock after ph1 rises
     - 6.08 to 6.23 ns
     - 6.28 to 6.46 ns
     - 5.67 to 5.78 ns
     - at least 4 ns
   * - comparator clock ahead of the early phase starting to fall
     - 5.55 to 5.70 ns
     - 5.06 to 5.26 ns
     - 6.12 to 6.22 ns
     - at least 3 ns
   * - comparator output settled, 10 mV either side
     - 0.98 ns
     - 1.45 ns
     - 0.83 ns
     - reported

Every strobe cycle fired once and no other cycle fired, and every output settled at least 15.5 ns
ahead of the clock edge at which the logic reads it.

Moving the strobe exposed a fault of the calibration transient itself, which hung the latch until
the phases switched (Comparator regeneration stepped over).
