Untrimmed offset read at code 16
================================

The calibration bench took the untrimmed offset as the output held at the reset code 16 just before
the first decision. The trim DAC's half-LSB return makes code 16 half an LSB of trim, 0.6 to
0.75 mV at the output, so the reported figure was off by that much, by an amount and sign that
depend on the seed, and the choice of the worst seed rested on it.

Fix
---

The logic now holds code 15 for 60 clocks from reset and then code 16, the first trial, for 32
clocks before the first decision. Codes 15 and 16 sit half an LSB either side of zero trim, so the
mean of the offsets held at them is the untrimmed offset. The bench averages the output over the
last 8 clocks of each code (1.39 to 1.59 us and 2.19 to 2.39 us) and the post step checks that the
trim code is 15 and 16 at both ends of those windows. By the charge equations, the ringing of the
1-LSB step from 15 to 16 stays below 0.019 LSB over clocks 24 to 31 after it. done now rises
8.525 us after enable, against 7.725 us.

``signoff sim signoff/dacsmoothingfilter.toml calibration --corner tt --samples 2 -j 2`` at commit
66b6354 (ota and cint extracted, every other cell from its schematic) gave these figures.

.. list-table::
   :header-rows: 1

   * - Seed
     - Offset at code 15
     - Offset at code 16
     - Untrimmed offset
   * - 1
     - 0.018 mV
     - 1.237 mV
     - 0.628 mV
   * - 2
     - -0.009 mV
     - 1.431 mV
     - 0.711 mV
