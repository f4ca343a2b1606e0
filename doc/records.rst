Calibration records
===================

Two transistor runs of the whole IP with its logic are too long for CI and are kept as make targets. The
seeds ran once at commit 70f4bf3 and the DAC at full scale at commit 1558ffb, whose circuits and benches
equal those of 736443f, with the drawn ota and cint extracted and every other cell from its schematic. A seed of these runs is the same draw as that seed of the sign-off's
calibration row at the same corner, since both run the same netlist.

Seeds 1 to 8 at slow_cold
-------------------------

``make calibration-seeds`` runs the calibration bench at slow_cold, where the trim reach is smallest,
on mismatch seeds 1 to 8 (seeds 1 to 3 are also the sign-off's own). It took 4494 CPU seconds, about
9.4 CPU minutes a run.

.. list-table::
   :header-rows: 1

   * - Seed
     - Untrimmed offset
     - Final code
     - Offset at done
     - Offset 0.5 us later
     - Done after enable
   * - 1
     - 1.703 mV
     - 15
     - 0.675 mV
     - 0.673 mV
     - 7.725 us
   * - 2
     - 1.180 mV
     - 14
     - 1.607 mV
     - 1.614 mV
     - 7.725 us
   * - 3
     - 0.535 mV
     - 16
     - 0.588 mV
     - 0.589 mV
     - 7.725 us
   * - 4
     - 2.061 mV
     - 13
     - 1.971 mV
     - 1.964 mV
     - 7.725 us
   * - 5
     - 0.261 mV
     - 15
     - 0.933 mV
     - 0.931 mV
     - 7.725 us
   * - 6
     - 1.669 mV
     - 14
     - 1.234 mV
     - 1.226 mV
     - 7.725 us
   * - 7
     - 1.487 mV
     - 14
     - 1.177 mV
     - 1.174 mV
     - 7.725 us
   * - 8
     - 0.696 mV
     - 16
     - 0.717 mV
     - 0.718 mV
     - 7.725 us

Every seed is within the 3 mV limit. The largest untrimmed offset of these seeds is 2.1 mV, so the
searches stay within three codes of mid-scale and the outer codes are not exercised here. They are
covered by the trim transfer rows at every corner.

DAC at plus full scale at fast_hot
----------------------------------

``make calibration-dac-full`` holds the DAC at plus full scale (0.8 V differential behind the 1 kOhm
resistors) through the calibration at fast_hot, where the open input switches leak most, on seeds 1 and
2. It took 1160 CPU seconds. The bench's offset figures do not apply here: once done has risen the input
is connected again and the output carries the DAC's 0.4 V, which the bench reads as 15 mV at done
(still rising) and 411 mV later, so the make target ends with the offset row missed. What the record
shows is the calibration itself.

.. list-table::
   :header-rows: 1

   * - Seed
     - Untrimmed offset, DAC at plus full scale
     - Final code, DAC at plus full scale
     - Untrimmed offset, DAC at mid code (signoff run at 736443f)
     - Final code, DAC at mid code (signoff run at 736443f)
   * - 1
     - 1.367 mV
     - 15
     - 1.367 mV
     - 15
   * - 2
     - 1.733 mV
     - 15
     - 1.733 mV
     - 15

The untrimmed offsets agree to the microvolt and the codes are the same, so with the input isolated a
DAC at full scale leaves no trace in the calibration at fast_hot. Seeds 1 to 3 at slow_cold of
``signoff run`` at commit 736443f (.ci/run on a fresh clone) also equal seeds 1 to 3 above, to every
printed digit.
