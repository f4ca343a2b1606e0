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
the earlier netlists. Seed 8 at slow_cold is covered by ``make calibration-seeds`` below, not by CI: a row
through it adds five calibration runs of about 21 CPU minutes, which signoff starts only after every locked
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

Seeds 1 to 8 at slow_cold
-------------------------

``make calibration-seeds`` ran the transistor calibration on seeds 1 to 8 at slow_cold at commit 3aa8b61, and
python/dacsmoothingfilter/seed_record.py set each seed's final code beside the code that the rule gives from
the seed's own null. The null comes from the outputs held at the codes that the two searches visited, linear
between them. The threshold is the middle of the gap that the seed's decisions leave between the outputs
decided either way. The rule's code is the search of each sense run on that transfer against that threshold,
with the two end codes averaged and rounded half up.

.. list-table::
   :header-rows: 1

   * - Seed
     - Untrimmed offset
     - Null, in codes
     - Comparator threshold
     - Decisions against the held output
     - Rule's end codes
     - Rule's code
     - Final code
     - Offset after calibration
   * - 1
     - 0.045 mV
     - 15.56
     - -0.755 mV
     - 0
     - 15, 16
     - 16
     - 16
     - 0.673 mV
   * - 2
     - 1.191 mV
     - 16.33
     - -0.811 mV
     - 0
     - 15, 16
     - 16
     - 16
     - 0.538 mV
   * - 3
     - 1.699 mV
     - 14.26
     - 0.553 mV
     - 0
     - 14, 13
     - 14
     - 14
     - 0.202 mV
   * - 4
     - 0.336 mV
     - 15.41
     - -0.949 mV
     - 0
     - 14, 15
     - 15
     - 15
     - 0.499 mV
   * - 5
     - 1.024 mV
     - 16.21
     - 1.614 mV
     - 0
     - 17, 15
     - 16
     - 16
     - 0.335 mV
   * - 6
     - 0.325 mV
     - 15.38
     - -0.852 mV
     - 0
     - 14, 15
     - 15
     - 15
     - 0.401 mV
   * - 7
     - 0.286 mV
     - 15.81
     - -1.550 mV
     - 0
     - 14, 16
     - 15
     - 15
     - 0.909 mV
   * - 8
     - 2.121 mV
     - 16.86
     - 0.800 mV
     - 0
     - 17, 16
     - 17
     - 17
     - 0.053 mV

Every final code is the rule's code, and no decision went against the held output. The offset after
calibration is the larger of the readings at done and 0.5 us later. The largest, 0.909 mV on seed 7, is the
rule's own residual: the null lies at 15.81, and the comparator's -1.55 mV threshold, more than an LSB, spreads
the two searches to 14 and 16, whose average rounds to 15.

Calibration through the worst seed
----------------------------------

Each corner's worst seed of the untrimmed record was run through the transistor calibration. Seed 3 at tt ran
as ``make calibration-worst CORNER=tt SEED=3`` at commit 80f7ec0 and again in the sign-off run of commit
5fdeed2, with the same figures; seed 3 at fast_hot is the sign-off run of commit 5fdeed2, and seed 8 at
slow_cold the ``make calibration-seeds`` run above. The figures are those of seed_record.py.

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - Untrimmed offset
     - Null, in codes
     - Rule's end codes
     - Final code
     - Offset after calibration
     - Decisions against the held output
   * - tt, 3
     - 1.943 mV
     - 14.24
     - 14, 13
     - 14
     - 0.212 mV
     - 0
   * - slow_cold, 8
     - 2.121 mV
     - 16.86
     - 17, 16
     - 17
     - 0.053 mV
     - 0
   * - fast_hot, 3
     - 2.217 mV
     - 14.23
     - 14, 13
     - 14
     - 0.242 mV
     - 0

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
