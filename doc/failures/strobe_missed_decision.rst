Missed decision in the strobe testbench
=======================================

The strobe testbench measures two strobe cycles in one loop. Its measures were set once, so a measure that
found nothing in the second cycle would keep the first cycle's value, and read_margin_ns could pass on a
comparator that stopped deciding. The decisions it printed as wrong_decisions were judged by no row (design review R32).

Every measure now starts each cycle unset, and a figure that rests on a missed measure prints -1, which
fails its row. A missed decision counts as a wrong one. The bench entry of the configuration lists these measures in may_fail, so
that signoff judges the printed figures instead of voiding the whole run, and the row strobe_decisions holds
wrong_decisions at 0 at every corner.

The case that must fail is kept as tests/cases/strobe_no_decision.patch, a deliberate test bug that ties
the comparator's tail gate to vss, so that it never decides. On a copy of the work tree of commit b8b5f1d
with the changes of this note and that patch, ``signoff sim signoff/dacsmoothingfilter.toml strobe --corner
tt --samples 0 -j 1`` printed, for each of the two cycles:

.. list-table::
   :header-rows: 1

   * - Figure
     - First cycle
     - Second cycle
     - Row
   * - fire_ns
     - 6.0244
     - 6.0089
     - strobe_after_kick, not judged in a nominal run
   * - switch_lead_ns
     - 5.6920
     - 5.7097
     - strobe_before_switch, not judged in a nominal run
   * - decided_ns
     - -1
     - -1
     - none
   * - read_margin_ns
     - -1
     - -1
     - strobe_read, failed
   * - wrong_decisions
     - 1
     - 1
     - strobe_decisions, failed

strobe_once (one firing in each strobe cycle) and strobe_stray (none outside them) were met, since the
comparator clock itself was intact. Before may_fail listed the measures, the same copy gave no figure at
all: signoff reported that the measure decided found nothing and that other figures rest on it, and every
strobe row failed as not measured.

On the unpatched work tree every strobe row is met at tt, slow_cold and fast_hot with samples 1 to 3
(``signoff sim signoff/dacsmoothingfilter.toml strobe --corner tt,slow_cold,fast_hot --samples 3 -j 3``):
the comparator clock rises 5.576 ns to 6.338 ns after ph1, 5.161 ns to 6.227 ns ahead of the first
switching edge, the output settles 15.56 ns to 17.54 ns ahead of the read edge, and no decision is wrong.
