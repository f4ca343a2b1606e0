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
phase, and a longer guard line gives it back only by widening the slow_cold gap past 0.7 ns. After
attempts 1 and 2 the generator was kept as drawn. Its spread over corners, not the mean, is what a fix
must shrink.

Attempt 3: matching, the filter's true loads and drivers
--------------------------------------------------------

Each row is ``signoff sim signoff/dacsmoothingfilter.toml clkgen --corner tt,fast_hot,slow_cold`` (nominal
and mismatch samples 1 to 3) on the schematic; the first two rows ran at fast_hot and slow_cold only. The
lead and gap columns give the smallest and largest value over all corners and samples.

The gap of a transition is the time from the later-opening phase group to the next one, so the largest
gap is the smallest one plus the lead of the same transition. The window of 0.2 ns to 0.7 ns for the gaps
and 0.2 ns to 0.4 ns for the lead is a ratio of 1.75 for their sum and 2.0 for the lead, between fast_hot
and slow_cold, and the generator's delays spread by about 1.5 between the two.

.. list-table::
   :header-rows: 1

   * - Step
     - Filter load in the bench
     - Lead
     - Gaps
   * - as drawn, lines 15 um and 30.5 um
     - eight tg gates on every phase
     - 0.1945 to 0.3663 ns
     - 0.202 to 0.694 ns
   * - timing-path logic (enable gates, request pair, line drivers, sense inverters, early and late gates,
       first driver stage) at twice the width, for matching
     - eight tg gates on every phase
     - 0.2318 to 0.3826 ns
     - 0.2419 to 0.7788 ns
   * - the same with lines of 12.8 um and 25.5 um
     - eight tg gates on every phase
     - 0.2036 to 0.3444 ns
     - 0.2033 to 0.6907 ns
   * - the same generator, loads counted from the gate widths with tg_top on the early phases
       (thd_slow_cold_headroom.rst, attempt 3)
     - ph1 0.62 / 1.24 pF, ph2 0.51 / 1.0 pF, early phases 0.15 / 0.95 pF
     - 0.2109 to 0.4285 ns
     - 0.1602 to 0.7024 ns
   * - drivers and pre-drivers in proportion to their loads
     - as above
     - 0.1833 to 0.3856 ns
     - 0.1853 to 0.6941 ns
   * - early nmos-rail drivers at half that
     - as above
     - 0.1357 to 0.3194 ns
     - 0.1996 to 0.7144 ns
   * - late nmos-rail drivers at three times the old width
     - as above
     - 0.2193 to 0.4167 ns
     - 0.1587 to 0.716 ns
   * - every driver at twice its proportion
     - as above
     - 0.2031 to 0.4124 ns
     - 0.1778 to 0.6784 ns
   * - the same, lines of 11.6 um and 26.2 um
     - as above
     - 0.1873 to 0.3911 ns
     - 0.2036 to 0.6905 ns
   * - phase 2 drivers sized as phase 1, phase 2 lead line 12.6 um; widths on a 0.05 um grid (as built)
     - as above
     - 0.1969 to 0.3913 ns
     - 0.2021 to 0.6911 ns

The wider timing gates narrowed the mismatch spread of the lead at fast_hot from 27 ps to 20 ps, and with
the bench's old load estimate both rows were met. That estimate put eight tg gates on every phase. In fact
ph1 drives ten (the input branch samples through two) and the CMFB switches, and since attempt 3 of the
THD note the early phases drive tg_top gates whose nmos is a third of tg's. The bench now counts the loads
from the gate widths, at the 56 fF of a tg's 24 um nmos.

The bench keeps its copies with 200 fF on every output beside the copies with the filter's loads. In the
first, the late and early rails carry equal loads; in the second the late nmos rail carries four times
the early one. The lead of a copy is the late rail's fall less the early rail's, so the filter copies lead
the light ones by an amount that stronger drivers shrink but cannot remove: 40 ps at fast_hot with the
old drivers, 20 to 25 ps with every driver at twice its load's share. That difference and the 20 ps of
mismatch spread at fast_hot fill the lead window once the corner spread is applied: the light copies set
the smallest lead at fast_hot and the filter copies the largest at slow_cold.

The generator as built meets the gap row (0.2021 ns to 0.6911 ns), misses the lead row by 3.1 ps at
fast_hot seed 1, a light-load copy, and stays listed in signoff/pending with its three attempts. A fix
needs a lead that does not depend on the output loads, for instance a late phase that falls a line delay
after the early rail itself has fallen, with the early rail's driver inside that path.

Attempts 4 and 5: the clock lines
---------------------------------

The filter and the bench's filter-loaded copies now carry the estimated clock lines, 155 fF on each late
phase and complement and 110 fF on each early one. Against its own driver the early rail gains more delay from
its line than the late rail does, so in the nominal runs the filter copies now lead the light ones by 10 ps to
26 ps, where at tt they led by 26 ps to 32 ps without the lines. The largest lead at slow_cold fell from 0.3913 ns
to 0.3714 ns, while the light copies, which carry no line, still gave 0.1969 ns at fast_hot. That room at the
top let both lead lines grow, with the guard lines grown a little to give back the gap that follows the late
phase.

Each row is ``signoff sim signoff/dacsmoothingfilter.toml clkgen --corner C --samples 3`` on the schematic,
nominal and mismatch samples 1 to 3 at tt, slow_cold and fast_hot. Attempt 4 ran at slow_cold and fast_hot
only, on commit 4a4f764 with its line lengths changed in the work tree.

.. list-table::
   :header-rows: 1

   * - Step
     - Lead lines, phase 1 and 2
     - Guard lines
     - Lead
     - Gaps
   * - clock lines added (commit 4a4f764)
     - 11.6 um, 12.6 um
     - 26.2 um
     - 0.1969 to 0.3714 ns
     - 0.2142 to 0.6910 ns
   * - attempt 4
     - 12.6 um, 13.6 um
     - 26.5 um
     - 0.2101 to 0.3891 ns
     - 0.2048 to 0.6963 ns
   * - attempt 5 (commit b634e25)
     - 12.35 um, 13.35 um
     - 26.5 um
     - 0.2068 to 0.3847 ns
     - 0.2083 to 0.6964 ns

Attempt 4 met both rows but left the smallest gap at fast_hot 4.8 ps above its limit, against 10.1 ps for the
smallest lead. Attempt 5 gives a quarter of a micron of each lead line back, which leaves 6.8 ps on the lead and
8.3 ps on the gap at fast_hot. The lead row is met at every corner and sample in both load sets, and the gap and
width rows stay met (widths of at least 11.81 ns). The largest gap, 0.6964 ns in a light copy at slow_cold
sample 2, runs from an early phase to the next phase and keeps 3.6 ps, the least margin of the clock rows. The
lead still depends on the output loads, and a lead that does not would widen every one of these margins.
