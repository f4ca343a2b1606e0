Calibration records
===================

Transistor runs of the whole IP with its logic that are too long for CI are kept as make targets. A seed of
these runs is the same draw as that seed of the sign-off's calibration row at the same corner, since both run
the same netlist. The ota and cint are extracted and every other cell comes from its schematic.

Untrimmed offset on seeds 1 to 8
--------------------------------

``make calibration-untrimmed`` runs the calibration deck's circuit up to the end of its two held codes
(records/records.toml) on seeds 1 to 8 at every corner and prints the mean of the offsets held at codes 15 and
16. All three corners ran on the netlists of commit 1a08d57, the clock generator without its early-complement
capacitors (``signoff sim records/records.toml untrimmed --corner C --samples 8 -j 2``, the target's command,
one corner at a time; the earlier table, on the netlists of commit 5fdeed2, is in the history of this file).

.. list-table::
   :header-rows: 1

   * - Seed
     - tt
     - slow_cold
     - fast_hot
   * - 1
     - 0.396 mV
     - 0.025 mV
     - 0.783 mV
   * - 2
     - 0.891 mV
     - 1.113 mV
     - 0.800 mV
   * - 3
     - 1.797 mV
     - 1.602 mV
     - 2.010 mV
   * - 4
     - 0.412 mV
     - 0.317 mV
     - 0.512 mV
   * - 5
     - 0.987 mV
     - 0.951 mV
     - 1.041 mV
   * - 6
     - 0.412 mV
     - 0.298 mV
     - 0.462 mV
   * - 7
     - 0.114 mV
     - 0.261 mV
     - 0.111 mV
   * - 8
     - 1.708 mV
     - 1.972 mV
     - 1.472 mV

The worst seed is 3 at tt and fast_hot, within the sign-off's own samples 1 to 3, and 8 at slow_cold, as on
the earlier netlists. These runs used the calibration deck's former chgtol of 5e-14; at the default 1e-14 that
it keeps now, seeds 1 to 3 read within 0.02 mV of the table in the sign-off run of commit 22fa910 (for
example 1.785 mV on seed 3 at tt), and the 1 to 8 record was not rerun. Seed 8 at slow_cold is covered by ``make calibration-seeds`` below, not by CI: a row
through it adds five calibration runs of about 27 CPU minutes, which signoff starts only after every locked
row, and the sign-off would pass its 450 CPU minutes and 60 minutes (signoff/pending,
calibration_worst_seed).

Seed 7 at slow_cold first stopped 56.5 ns into the run, on a time step too small while en ramped through the
enables of the clock generator, the bias and the strobe delay, in both the untrimmed and the calibration deck.
The same run passed with the enable ramp moved by 5 ns either way or with the largest step cut to 0.5 ns, so
the stop was the step control's and not the circuit's. Both decks now put a breakpoint every 80 ps over the
enable ramp; seeds 1 to 3 gave the same figures to the last printed digit with and without it.

The offset held at code 15 is read in the last 200 ns of its 60 clocks, while the start-up after en has not
quite died away. On the seven seeds at slow_cold whose searches visit code 15, it reads 0.21 to 0.33 mV above
the value that the same code holds when the search visits it about 3 us later, while code 16 agrees within
0.06 mV. The reported untrimmed offset therefore carries 0.10 to 0.17 mV of start-up. It is a reported figure with
no limit, and the calibration itself reads only the later, settled outputs.

Seeds 1 to 16 at slow_cold
--------------------------

``make calibration-seeds`` ran the transistor calibration on seeds 1 to 16 at slow_cold on the netlists and
bench of commit 42650f8 (``signoff sim signoff/dacsmoothingfilter.toml calibration --corner slow_cold
--samples 16 -j 8``, then python/dacsmoothingfilter/seed_record.py), seeds 9 to 16 for the first time. Each
seed's decisions are judged against the comparator's own trip points, one for each swap state, measured
in the same run after the calibration (doc/failures/calibration_trip_reference.rst). The null comes from the
outputs held at the codes that the two searches visited, linear between them; the rule's code is the search
of each sense run on that transfer against the trip point of its state, the two end codes averaged and
rounded half up. The fitted threshold is the one that the decisions themselves fit best, printed for
comparison only.

.. list-table::
   :header-rows: 1

   * - Seed
     - Untrimmed offset
     - Null, in codes
     - Trip point, swap low
     - Trip point, swap high
     - Fitted threshold
     - Wrong, close decisions
     - Rule's end codes
     - Rule's code
     - Final code
     - Offset after calibration
   * - 1
     - 0.025 mV
     - 15.57
     - -0.350 mV
     - -1.350 mV
     - -0.712 mV
     - 0, 0
     - 15, 16
     - 16
     - 16
     - 0.615 mV
   * - 2
     - 1.112 mV
     - 16.33
     - -0.646 mV
     - -0.353 mV
     - -0.764 mV
     - 0, 1
     - 15, 16
     - 16
     - 16
     - 0.503 mV
   * - 3
     - 1.603 mV
     - 14.25
     - 0.454 mV
     - 0.646 mV
     - 0.506 mV
     - 0, 0
     - 14, 13
     - 14
     - 14
     - 0.181 mV
   * - 4
     - 0.317 mV
     - 15.41
     - -0.854 mV
     - -0.645 mV
     - -0.894 mV
     - 0, 1
     - 14, 15
     - 15
     - 15
     - 0.466 mV
   * - 5
     - 0.951 mV
     - 16.21
     - 1.753 mV
     - 1.247 mV
     - 1.519 mV
     - 0, 1
     - 17, 15
     - 16
     - 16
     - 0.308 mV
   * - 6
     - 0.298 mV
     - 15.39
     - -0.850 mV
     - 0.251 mV
     - -0.803 mV
     - 0, 1
     - 14, 15
     - 15
     - 15
     - 0.377 mV
   * - 7
     - 0.261 mV
     - 15.81
     - -1.351 mV
     - -1.448 mV
     - -1.466 mV
     - 0, 1
     - 14, 16
     - 15
     - 15
     - 0.839 mV
   * - 8
     - 1.972 mV
     - 16.84
     - 0.553 mV
     - 0.047 mV
     - 0.755 mV
     - 0, 0
     - 17, 16
     - 17
     - 17
     - 0.033 mV
   * - 9
     - 0.300 mV
     - 15.38
     - 0.756 mV
     - -0.955 mV
     - -1.240 mV
     - 0, 2
     - 15, 16
     - 16
     - 16
     - 0.905 mV
   * - 10
     - 3.010 mV
     - 13.09
     - 1.753 mV
     - 1.747 mV
     - 1.641 mV
     - 0, 1
     - 14, 11
     - 13
     - 13
     - 0.153 mV
   * - 11
     - 1.690 mV
     - 14.31
     - 1.048 mV
     - -1.347 mV
     - -1.563 mV
     - 0, 0
     - 15, 15
     - 15
     - 15
     - 0.979 mV
   * - 12
     - stopped
     -
     -
     -
     -
     -
     -
     -
     -
     - time step too small at 9.30075 us, as en fell
   * - 13
     - 1.060 mV
     - 16.31
     - -0.348 mV
     - -1.251 mV
     - -1.605 mV
     - 0, 2
     - 16, 17
     - 17
     - 17
     - 0.816 mV
   * - 14
     - stopped
     -
     -
     -
     -
     -
     -
     -
     -
     - time step too small at 0.3258 us, at a clock edge in start-up
   * - 15
     - 0.009 mV
     - 15.60
     - 0.254 mV
     - 1.745 mV
     - 0.001 mV
     - 0, 1
     - 15, 14
     - 15
     - 15
     - 0.725 mV
   * - 16
     - 0.841 mV
     - 16.13
     - -0.748 mV
     - -2.251 mV
     - -2.587 mV
     - 0, 1
     - 15, 17
     - 16
     - 17
     - 1.085 mV

No decision went against its trip point on the 14 seeds that ran through. The offset after calibration, the
larger of the readings at done and 0.5 us later, is 0.033 to 1.085 mV, within the specification's 3 mV, and
seed 10, the largest untrimmed offset (3.01 mV), ends at 0.153 mV. Every final code but seed 16's is the
rule's code. Seed 16's swapped trip point lay beyond the ramp's fine steps, which then ended at 1.5 mV, so
its bracket was 0.5 mV wide and the decision inside it counted as close; the comparator decided it the
other way from the bracket's middle, and the search ended one code higher than the rule gives, at 1.085 mV.
The ramp's fine steps now reach 3 mV.

The two trip points of a seed differ by up to 2.4 mV (seed 11), the kick of the comparator's input pair
through the pair of swap gates in use (Comparator kick through the swap gates). A single threshold cannot
explain such a seed's decisions, as the fitted column shows on seeds 9, 11, 13 and 16, whose fitted
thresholds lie 1.3 to 2.6 mV from the plain trip point. The difference enters the calibrated offset
as at most half of it, and the largest offset on these seeds is 1.085 mV.

Two seeds stopped, which is what the review found on seeds outside 1 to 8 (design review R44):

* Seed 14 stopped 0.76 ns after the clock edge at 325 ns, in start-up, on a time step too small. Nothing
  unusual happens there: the same edge passes every clock. The same deck, cut at 0.34 us and run on seeds 1
  to 14 at slow_cold, stopped on seed 14 at the same time with the deck's chgtol of 5e-14, and ran all 14
  seeds through at the default 1e-14 (29% more time points) and at reltol 1e-4. The calibration bench now
  keeps the default chgtol; the decks' note on the charge floor records the same stop at 1e-13.
* Seed 12 stopped 0.75 ns into the falling edge of en at 9.3 us, which only the trip ramps follow. The same
  kind of stop on the rising edge (seed 7, above) was carried through by a breakpoint every 80 ps over the
  edge, and the falling edge now has the same guard.

Both mends were checked on the runs that stopped only as far as above (seed 14 through its stop in the
0.34 us deck; the guard on the falling edge on nominal devices), and the 16 seeds were not run again on the
bench of commit 22fa910. Seeds 1 to 3 ran on it in the sign-off run below.

Calibration through the worst seed
----------------------------------

Each corner's worst seed of the untrimmed record above was run through the transistor calibration. Seed 3 at
tt and at fast_hot are the sign-off run of commit 22fa910 (bench with the trip ramps in both swap states, the
default chgtol), and seed 8 at slow_cold the ``make calibration-seeds`` run above (commit 42650f8). The
figures are those of seed_record.py.

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - Untrimmed offset
     - Null, in codes
     - Trip points, swap low and high
     - Wrong, close decisions
     - Rule's end codes
     - Final code
     - Offset after calibration
   * - tt, 3
     - 1.785 mV
     - 14.25
     - 0.704 mV, 0.695 mV
     - 0, 1
     - 14, 13
     - 14
     - 0.214 mV
   * - slow_cold, 8
     - 1.972 mV
     - 16.84
     - 0.553 mV, 0.047 mV
     - 0, 0
     - 17, 16
     - 17
     - 0.033 mV
   * - fast_hot, 3
     - 2.000 mV
     - 14.25
     - 0.704 mV, 0.694 mV
     - 0, 1
     - 14, 13
     - 14
     - 0.248 mV

DAC at plus full scale at fast_hot
----------------------------------

This record ran at commit 8600d2a, before the strobe, padding and clock-line changes, and was not rerun.

``make calibration-dac-full`` holds the DAC at plus full scale (0.8 V differential behind the 1 kOhm
resistors) through the calibration at fast_hot, where the open input switches leak most, on seeds 1 and
2. It took 1715 CPU seconds, with the other record sharing the machine. The bench's offset figures do not apply here: once done has risen the input
is connected again and the output carries the DAC's 0.4 V, which the bench reads as 15 mV at done
(still rising) and 411 mV later, so the make target ends with the offset row missed. What the record
shows is the calibration itself.

.. list-table::
   :header-rows: 1

   * - Seed
     - Untrimmed offset, DAC at plus full scale
     - Final code, DAC at plus full scale
     - Untrimmed offset, DAC at mid code (signoff run at 5626f0a)
     - Final code, DAC at mid code (signoff run at 5626f0a)
   * - 1
     - 0.938 mV
     - 15
     - 0.935 mV
     - 15
   * - 2
     - 1.677 mV
     - 15
     - 1.676 mV
     - 15

The untrimmed offsets agree within 3 uV and the codes are the same, so with the input isolated a DAC at
full scale leaves no trace in the calibration at fast_hot. The mid-code runs are of commit 5626f0a, whose
vcmo sits 1.1% of VDD lower than in the records' commit 8600d2a, so the comparison spans that change too;
the offsets still agree within 3 uV.
