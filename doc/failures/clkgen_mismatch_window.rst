Clock lead under mismatch at fast_hot
=====================================

With fixed-seed mismatch samples on the clock rows, the early-phase lead of mismatch sample 3 at
fast_hot is 0.1945 ns against at least 0.2 ns, while the nominal run gives 0.21 ns. The gaps of the
same runs span 0.202 ns (fast_hot) to 0.694 ns (slow_cold), so corners and mismatch already take
almost the whole 0.2 to 0.7 ns window (``signoff sim signoff/dacsmoothingfilter.toml clkgen
--corner C --samples 3``, schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Lead line
     - Guard line
     - Smallest lead, fast_hot
     - Gaps, fast_hot to slow_cold
   * - as drawn
     - rppd 15 um
     - rppd 30.5 um
     - 0.1945 ns
     - 0.202 to 0.694 ns
   * - 1
     - rppd 16 um
     - rppd 31.5 um
     - 0.2044 ns
     - 0.203 to 0.709 ns
   * - 2
     - rppd 16 um
     - rppd 30.5 um
     - 0.2044 ns
     - 0.192 to 0.695 ns

A longer lead line lifts the early lead but takes the same time out of the gap that follows the late
phase, and a longer guard line gives it back only by widening the slow_cold gap past 0.7 ns. The
generator is kept as drawn and the early-lead row stays listed. Its spread over corners, not the mean,
is what a fix must shrink.
