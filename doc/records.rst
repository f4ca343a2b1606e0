Calibration records
===================

Two transistor runs of the whole IP with its logic are too long for CI and are kept as make targets. Both
ran at commit 8600d2a (tg_top on the top plates and the resized clock generator), with the drawn ota and
cint extracted and every other cell from its schematic; the tables of the earlier circuits, at commits
70f4bf3 and 1558ffb, are in the history of this file. A seed of these runs is the same draw as that seed of the sign-off's
calibration row at the same corner, since both run the same netlist.

Seeds 1 to 8 at slow_cold
-------------------------

``make calibration-seeds`` runs the calibration bench at slow_cold, where the trim reach is smallest,
on mismatch seeds 1 to 8 (seeds 1 to 3 are also the sign-off's own). It took 6218 CPU seconds, about
13 CPU minutes a run, with the other record sharing the 8 cores for its first 15 minutes.

.. list-table::
   :header-rows: 1

   * - Seed
     - Untrimmed offset
     - Final code
     - Offset at done
     - Offset 0.5 us later
     - Done after enable
   * - 1
     - 1.450 mV
     - 15
     - 0.486 mV
     - 0.481 mV
     - 7.725 us
   * - 2
     - 1.148 mV
     - 14
     - 1.510 mV
     - 1.515 mV
     - 7.725 us
   * - 3
     - 0.331 mV
     - 16
     - 0.385 mV
     - 0.387 mV
     - 7.725 us
   * - 4
     - 2.064 mV
     - 13
     - 1.770 mV
     - 1.763 mV
     - 7.725 us
   * - 5
     - 0.290 mV
     - 15
     - 0.840 mV
     - 0.841 mV
     - 7.725 us
   * - 6
     - 1.441 mV
     - 14
     - 1.301 mV
     - 1.295 mV
     - 7.725 us
   * - 7
     - 1.164 mV
     - 15
     - 0.033 mV
     - 0.038 mV
     - 7.725 us
   * - 8
     - 0.573 mV
     - 16
     - 0.599 mV
     - 0.602 mV
     - 7.725 us

Every seed is within the 3 mV limit. The largest untrimmed offset of these seeds is 2.06 mV, so the
searches stay within three codes of mid-scale and the outer codes are not exercised here. They are
covered by the trim transfer rows at every corner.

DAC at plus full scale at fast_hot
----------------------------------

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
