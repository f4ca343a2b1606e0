Calibration records
===================

Transistor runs of the whole IP with its logic that are too long for CI are kept as make targets. A seed of
these runs is the same draw as that seed of the sign-off's calibration row at the same corner, since both run
the same netlist. The ota and cint are extracted and every other cell comes from its schematic.

Untrimmed offset on seeds 1 to 8
--------------------------------

``make calibration-untrimmed`` runs the calibration deck's circuit up to the end of its two held codes
(records/records.toml) on seeds 1 to 8 at every corner and prints the mean of the offsets held at codes 15 and
16. tt ran at commit 80f7ec0, and slow_cold and fast_hot at commit d6642bb, whose deck stops before the first
strobe; the netlists are those of the sign-off run of commit 5fdeed2. At slow_cold and fast_hot the record's own
runs of seeds 1 to 3 and 8 had not finished when this page was written, and those cells come from the sign-off
run, whose calibration deck reads the same windows on the same draws.

.. list-table::
   :header-rows: 1

   * - Seed
     - tt
     - slow_cold
     - fast_hot
   * - 1
     - 0.391 mV
     - 0.045 mV (sign-off run)
     - 0.809 mV (sign-off run)
   * - 2
     - 0.980 mV
     - 1.191 mV (sign-off run)
     - 0.880 mV (sign-off run)
   * - 3
     - 1.943 mV
     - 1.699 mV (sign-off run)
     - 2.216 mV (sign-off run)
   * - 4
     - 0.429 mV
     - 0.336 mV
     - 0.551 mV
   * - 5
     - 1.071 mV
     - 1.024 mV
     - 1.155 mV
   * - 6
     - 0.446 mV
     - 0.325 mV
     - 0.525 mV
   * - 7
     - 0.128 mV
     - no figure (listed miss)
     - not finished
   * - 8
     - 1.855 mV
     - not finished
     - not finished

Seed 7 at slow_cold stopped at 56 ns, as en rises, on a time step too small at the input node, so its
measures failed and it has no figure; this is a listed miss of the record, not traced. Of the seeds with a
figure, seed 3 has the largest untrimmed offset at every corner, and seed 3 is within the sign-off's own samples
1 to 3, so the sign-off's calibration row already runs it. Seeds 7 and 8 at slow_cold and fast_hot are not
known, so the worst of seeds 1 to 8 there is not settled.

Calibration through the worst seed
----------------------------------

``make calibration-worst CORNER=tt SEED=3`` at commit 80f7ec0 (the netlists of the sign-off run) and the
sign-off run of commit 5fdeed2 itself gave, for each corner's worst seed with a figure:

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - Untrimmed offset
     - Null of the trim, in codes
     - Search end codes
     - Final code
     - Offset at done and 0.5 us later
     - Decisions against the held output
   * - tt, 3
     - 1.943 mV
     - 13.99
     - 14, 13
     - 14
     - 0.211, 0.212 mV
     - 0
   * - slow_cold, 3
     - 1.699 mV
     - 13.95
     - 14, 13
     - 14
     - 0.202, 0.201 mV
     - 0
   * - fast_hot, 3
     - 2.216 mV
     - 14.04
     - 14, 13
     - 14
     - 0.239, 0.242 mV
     - 0

The null is where the offsets held at codes 15 and 16 extrapolate to zero. When every decision agrees with the
held output, each search ends where the rule puts it, so the final code is the rule's code for the seed's own
null; in these runs none disagreed. On seeds 1 to 3 at every corner the sign-off run took no decision against
the held output, and the largest calibrated offset was 0.67 mV (slow_cold, seed 1, final code 16 for a null at
15.47, where the two searches ended at 15 and 16 and the average rounds up).

Seeds 1 to 8 at slow_cold
-------------------------

``make calibration-seeds`` was not rerun on the present circuit: its runs were stopped unfinished, because
they would not have ended before the sign-off run and this record were due. The table of commit 8600d2a is in
the history of this file. Seeds 1 to 3 of it are the sign-off run's above. On an earlier netlist (commit
b0457b1, before the padding change) seeds 1 and 2 at slow_cold each took one decision against the held output
(doc/failures/comparator_kick_through_swap_gates.rst); seeds 4 to 8 on the present netlist are not known.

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
