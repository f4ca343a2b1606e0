Comparator kick through the swap gates
======================================

With the strobe about 6 ns into ph1 and every decision resolved in short steps, ``signoff sim
signoff/dacsmoothingfilter.toml calibration --corner slow_cold --samples 2 -j 2`` at commit b0457b1
(ota and cint extracted, every other cell from its schematic) still took one decision of each seed
against the held output, as the calibration's decision trace reads it.

.. list-table::
   :header-rows: 1

   * - Seed
     - Search end codes
     - Final code
     - Offset at done
     - Threshold bracket of the other decisions
     - Decision against it
   * - 1
     - 14, 16
     - 15
     - 0.476 mV
     - -3.13 to -1.49 mV
     - plain search, code 14, output -0.98 mV decided below
   * - 2
     - 13, 14
     - 14
     - 1.507 mV
     - 0.42 to 1.12 mV
     - plain search, code 14, output -1.56 mV decided above

For seed 1 a threshold between -0.98 and 0.18 mV fits every decision but the first of the swapped
search instead, so the trace counts one wrong decision either way. Seed 2 ends on code 14 with
1.51 mV, the code and offset of the record of commit 8600d2a, whose
comparator fired at the end of ph1. Both offsets are within the specification's 3 mV.

Cause
-----

Waveforms of the fourth decision of both seeds show the comparator inputs falling 22 mV in common
mode within 0.2 ns of the comparator clock, as the input pair draws its channel charge through the
swap gates. Over the first 1.5 ns of the decision the difference at the comparator inputs moved by
+1.4 mV (seed 2, from -1.57 mV to about 0) and by -0.7 mV (seed 1), while the held output itself
moved by less than 0.1 mV. The swap gates are at their highest on-resistance at slow_cold with the
inputs near mid-supply, and the step that their mismatch leaves in the difference belongs to the
pair of gates in use, so the swapped search does not cancel it. The same effect is about 0.3 mV at
tt, where every decision of seeds 1 and 2 agreed with one threshold.

Fix
---

None yet; the calibration_decisions row stays open at slow_cold. The kick can be kept off the
comparator inputs by a capacitor on each input behind the swap gates, or by opening the swap gates
before the comparator fires and deciding on capacitors that hold the output, or reduced by wider
swap gates. Each adds load to the output or the clock lines, so the settling and stability rows
must be run again with it.

Measured as two trip points
---------------------------

The calibration bench now measures the comparator's trip point in each swap state after the calibration
(Calibration decisions against the comparator's trip point). On seeds 1 to 16 at slow_cold (commit 42650f8,
Calibration records) the two states' trip points differ by up to 2.4 mV, and every decision follows its own
state's trip point; at tt and fast_hot, seeds 1 and 2, they differ by 0.2 mV at most. The effect is real
and is this kick: the swapped search decides against another threshold, and the average of the two
searches cancels the comparator's offset only to half the difference. It is not mended in the circuit,
since each fix above loads the output, whose settling row has the least margin at slow_cold; the largest
calibrated offset of those seeds is 1.085 mV against the specification's 3 mV.
