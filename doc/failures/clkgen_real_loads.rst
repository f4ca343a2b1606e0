Clock generator on the filter's own gates
=========================================

Once the top-plate pmos shrank to 16 um (Output kick past the swing budget, attempt 2), each early
complement was held at the 0.95 pF that the generator's gaps and leads had been set with by a 0.68 pF
cap_cmim to vss in the filter. The capacitors cost about 78 uW at tt, cap_cmim moves with the kit's cap
corner, and the clock and strobe benches loaded every line with a fixed capacitor that did not scale with
the corner (design review R29). The gap and lead rows held 3.6 ps to 8.3 ps.

The capacitors are gone from the filter, and both benches now load every line with the switch gates that
it drives in the filter, as kit devices, and with the filter's estimated clock line. The channels of the
gates rest on bench sources at VDD/2 (tg, and CMFB switches on vcmo and the outputs) or VDD/4 (tg_top, and
CMFB switches on vbn and cmfb, which sit near 0.4 V).

.. list-table::
   :header-rows: 1

   * - Line
     - Gates
     - Line capacitor
   * - ph1
     - nmos of ten tg (two in each input branch), 24 CMFB nmos of 1 um
     - 155 fF
   * - ph1b
     - pmos of ten tg, 12 CMFB pmos of 2 um
     - 155 fF
   * - ph2
     - nmos of eight tg, 24 CMFB nmos of 1 um
     - 155 fF
   * - ph2b
     - pmos of eight tg, 12 CMFB pmos of 2 um
     - 155 fF
   * - ph1e, ph2e
     - nmos of eight tg_top each
     - 110 fF
   * - ph1eb, ph2eb
     - pmos of eight tg_top each
     - 110 fF

The copies with 200 fF on every output are dropped. Both copies, at 49.5% and 50.5% input duty, carry
the filter's load.

Cause of the narrow window
--------------------------

The largest gap runs from an early phase falling to the other late phase rising, and the smallest from
a late phase falling to the other phase rising, so the largest gap at slow_cold is at least the smallest
gap at fast_hot plus the lead there, scaled by the spread of the delays between the two corners. With 20 ps
kept inside each limit the window allows a spread of 0.68/0.44, about 1.55, before mismatch. The guard
lines spread 1.41, but the lead spread 1.62 and the gap from an early phase 1.46, because the early and late
driver chains (2.1 to 1) do not cancel in them. Mismatch moved the gaps by up to 19 ps and the leads by
up to 13 ps from the nominal run.

A late phase that falls a line delay after its early rail has fallen was considered first. Its lead
would hold the whole late chain, from the sense inverter through the late nor and drivers to ph1, which
alone takes 0.22 ns at fast_hot and 0.47 ns at slow_cold (scratch deck, step B below), so the lead at
slow_cold could not stay under 0.4 ns. It was not built.

The fix makes the early phase fall through a weak inverter (pmos 2 um against the 4 um that matches the
late nor). Its delay spreads like the gates, 75 ps at fast_hot against 175 ps at slow_cold, and it is
taken off both the lead and the gaps that start at the early phase, so that after the lead and guard
lines are lengthened to restore their values the lead spreads about 1.3 to 1 and the largest gap about
1.2 to 1. The early-complement drivers are sized for their gates and line (nmos 16 um, pre-drivers as on
the early phase), with a pmos of 8 um whose slow rise ends the early group later at slow_cold. That rise
is harmless, because the tg_top pmos hardly conducts at VDD/4. The late-complement pre-drivers got wider
nmos (16 um and 12 um) so that ph1b and ph2b rise within 10 ps of their phase at fast_hot.

Attempts
--------

The scratch steps ran a copy of the clkgen deck with one generator at 49.5% duty on the bench load,
nominal, at tt, slow_cold and fast_hot, on the work tree of commit b8b5f1d with the change of the row.
Each step adds to the one before unless the row says otherwise. The gaps are the smallest and the
largest as the bench counts them, over both transitions.

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - Lead
     - Gaps
   * - A
     - early-complement drivers 16 um nmos and 32 um pmos, their pre-drivers as the early phase's
     - 0.2322 to 0.3785 ns
     - 0.2031 to 0.7083 ns
   * - B
     - late-complement pre-driver nmos 16 um (ph1b) and 12 um (ph2b)
     - 0.2362 to 0.3838 ns
     - 0.2157 to 0.7138 ns
   * - C
     - early-phase driver nmos 4 um (B otherwise)
     - 0.1990 to 0.3225 ns
     - 0.2101 to 0.6884 ns
   * - D
     - early-complement driver pmos 16 um (B otherwise)
     - 0.2364 to 0.3835 ns
     - 0.2158 to 0.7002 ns
   * - E
     - D with lead lines of 11.85 um and 12.85 um and guard lines of 27.2 um
     - 0.2296 to 0.3749 ns
     - 0.2319 to 0.7109 ns
   * - F
     - E with the early-complement driver pmos at 8 um and guard lines of 27.7 um
     - 0.2295 to 0.3749 ns
     - 0.2319 to 0.6538 ns
   * - H1
     - F with the early inverter pmos at 2.8 um
     - 0.1996 to 0.3063 ns
     - 0.2278 to 0.5721 ns
   * - H2
     - F with the early inverter pmos at 2 um
     - 0.1542 to 0.1988 ns
     - 0.2254 to 0.4489 ns
   * - I1
     - H2 with lead lines of 20.55 um and 21.5 um and guard lines of 41.7 um
     - 0.2725 to 0.3492 ns
     - 0.2990 to 0.7017 ns
   * - L
     - the step K below with the early inverter pmos at 4 um and 0.26 um long, for matching
     - 0.2006 to 0.3591 ns
     - 0.2709 to 0.6793 ns

Step C slowed the early fall at fast_hot and slow_cold by about the same ratio as the lines, so it moved
the lead without narrowing its spread. Step L spread the lead 1.79 to 1 and was not kept.

Each row below is ``signoff sim signoff/dacsmoothingfilter.toml clkgen --corner tt,slow_cold,fast_hot
--samples 3 -j 3 --out build/runs/NAME``, nominal and mismatch samples 1 to 3, schematic. The lead and gap
columns give the smallest and largest value over all corners and samples.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Lead
     - Gaps
     - Smallest width
   * - clkgen_0
     - commit b8b5f1d, bench on the filter's gates
     - 0.2192 to 0.3693 ns
     - 0.2125 to 0.7016 ns
     - 11.832 ns
   * - clkgen_1
     - step I1 with lead lines of 19.55 um and 20.5 um and guard lines of 39.7 um
     - 0.2516 to 0.3541 ns
     - 0.2720 to 0.6860 ns
     - 11.726 ns
   * - clkgen_2
     - the same with guard lines of 37.6 um (step K, kept)
     - 0.2515 to 0.3540 ns
     - 0.2432 to 0.6491 ns
     - 11.764 ns

On the old generator the bench on the filter's gates fails the gap row, 0.7016 ns at slow_cold sample 2.
In clkgen_1 the largest gap ran from an early phase to the other late phase, 0.6860 ns at slow_cold sample
2, since the early phase now rises 21 ps to 51 ps ahead of its late phase. Shorter guard lines took it back.

The kept generator (clkgen_2) leaves this room before each limit, against 20 ps asked:

.. list-table::
   :header-rows: 1

   * - Row
     - Smallest value, room below
     - Largest value, room above
   * - clock_gap, 0.2 ns to 0.7 ns
     - 0.2432 ns at fast_hot sample 3, 43.2 ps
     - 0.6491 ns at slow_cold sample 2, 50.9 ps
   * - clock_lead, 0.2 ns to 0.4 ns
     - 0.2515 ns at fast_hot sample 3, 51.5 ps
     - 0.3540 ns at slow_cold sample 3, 46.0 ps

The mismatch of the weak inverter is now the largest part of the lead's spread at slow_cold (0.3042 ns to
0.3540 ns over the samples, 0.3294 ns nominal). Extraction of the drawn generator adds wire on its inner
nodes, above all on the weak inverter's output, which delays the early fall, shortens the lead and the gaps
that start at the early phase, and leaves the smallest gap where it is. The lead keeps 51.5 ps for that at
fast_hot. The judged corners pair slow devices with cold and low supply and fast devices with hot and high
supply, and the weak inverter's compensation rests on that pairing. The crossings (slow and hot, fast and
cold) were not run on this generator.

Power and simulation cost
-------------------------

The clock generator's supply current at tt, from the clkgen bench's idd_ua at 49.5% duty:

.. list-table::
   :header-rows: 1

   * - Circuit and load
     - Run
     - Current
     - Power at 1.2 V
   * - commit b8b5f1d, old bench's filter-loaded copy (fixed capacitors, 950 fF on each early complement)
     - ``clkgen --corner tt``, build/runs/clkgen_before_tt
     - 490.6 uA
     - 589 uW
   * - commit b8b5f1d, filter's gates and lines
     - clkgen_0, tt
     - 331.2 uA
     - 397 uW
   * - kept generator, filter's gates and lines
     - clkgen_2, tt
     - 302.6 uA
     - 363 uW

The generator takes 226 uW less than the old bench showed. Of that, 34 uW comes from the smaller drivers,
about 78 uW from the two capacitors, and the rest from the gate capacitance that the fixed estimate
overstated, since a switch gate with its channel at mid supply takes less charge than its full oxide
capacitance at the whole swing.

The slowest 10% to 90% edge of the eight outputs grew from 0.15 ns to 0.33 ns at slow_cold. Slower edges
ask no more time points of the filter's transients, whose CPU time was not measured here. The clkgen
bench now holds two generators with 140 load devices each where it held four generators, and the strobe
bench holds 140 load devices more, so the strobe bench's own cost doubled. User time of one nominal run
at tt (``signoff sim signoff/dacsmoothingfilter.toml BENCH --corner tt --samples 0 -j 1``), on the same
machine with other simulations running:

.. list-table::
   :header-rows: 1

   * - Bench
     - Commit b8b5f1d
     - Kept generator and bench
   * - clkgen
     - 63.9 s
     - 66.5 s
   * - strobe
     - 8.8 s
     - 18.1 s and 20.3 s (two runs)
