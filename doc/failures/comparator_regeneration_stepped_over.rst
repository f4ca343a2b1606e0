Comparator regeneration stepped over
====================================

With the comparator firing about 6 ns into ph1 (Comparator strobe at the end of ph1), the first
calibration run at tt ended on seed 1 at code 14 with 1.52 mV and on seed 2 at code 13 with
3.04 mV, over the specification's 3 mV. The decision trace of seed 2 agreed with no single
comparator threshold: the same output of -1.59 mV at code 14 was decided above the threshold in the
plain search and below it, read with the swapped sense, in the swapped search.

Cause
-----

Waveforms of both seeds around the first decision of the swapped search showed on and op falling
together to 0.54 V and staying within 2 mV of each other for 5 to 6.5 ns, until the phases switched
at the end of ph1, while the comparator's input held -1.2 to -1.4 mV. The simulator crossed the whole
decision in steps of 270 to 400 ps. The charges of the latch nodes, about 10 fC, lie below the
filter transients' chgtol of 5e-14 C, so nothing held the step down, and gear integration over
steps that long damps the latch's regeneration, whose time constant is a few tens of picoseconds.
The same comparator in short block runs with 5 ps steps (nominal and up to four mismatch seeds of
the block) resolved every input from -3 mV to +3 mV, 0 included, within 2.5 ns, with its inputs at
VDD/2 or at 0.572 V, behind 300 Ohm or behind the four swap gates from 2 pF. Two calibration runs
whose decks differed only in sources outside the IP ended seed 2 on codes 13 and 16. At the end of ph1, the old strobe point, the phase edges
0.3 to 0.8 ns after the comparator fired forced short steps, and they also decided the balanced
cases.

Attempts
--------

1. A strong tail device (4 um) on an RC of about 1 ns beside the weak tail, so that the latch
   would regenerate at full gate drive. The latch no longer hung, but in the whole IP the
   comparator's threshold moved to -5 mV and -9.5 mV, seed 1 took two decisions against any single
   threshold and ended at 7.44 mV. It was withdrawn, and the comparator is unchanged.
2. Breakpoint sources in the calibration deck, outside the IP, put a breakpoint every 80 ps from
   6.2 to 12.3 ns after the clock edge of each strobe cycle, so every decision is simulated in
   steps of 39 ps or less. The deck writes the largest step of the first 3 ns of each decision, and
   the post step refuses a decision stepped coarser than 50 ps, so strobe cycles that move away
   from the breakpoints fail the run instead of passing unresolved.

Result
------

``signoff sim signoff/dacsmoothingfilter.toml calibration --corner tt --samples 2 -j 2`` at commit
66b6354 (breakpoints to 10.2 ns, the check over 1.5 ns; ota and cint extracted, every other cell
from its schematic) ended both seeds at code 15, with 0.039 and 0.035 mV (seed 1) and 0.011 and
0.012 mV (seed 2) at done and 0.5 us later. Every decision agreed with the held output and one
threshold, -0.74 mV for seed 1 and 0.00 mV for seed 2, within the comparator's own offset spread.
At slow_cold the same command gave the same decisions at commit 66b6354 and at commit b0457b1
(breakpoints to 12.3 ns), so the steps no longer decide them there either; one decision of each
seed still disagrees with the held output for another reason (Comparator kick through the swap
gates).

Every earlier calibration run, the records included, stepped through its decisions as coarsely
until the phases switched.
