Comparator offset at fast_hot from a strong tail
================================================

The comparator bench finds the trip point of each mismatch sample by halving the input difference
twelve times, and the rows hold every sample within 6 mV and the standard deviation within 1.5 mV,
the comparator's share of the offset budget. With the first sizing (input pair 24 um by 0.6 um, latch
NMOS 4 um by 0.26 um, latch PMOS 3 um by 0.2 um, tail 8 um by 0.13 um) 24 seeds at tt gave a standard
deviation of 2.48 mV.

The pair was enlarged to 72 um by 0.6 um, the latch NMOS to 12 um by 0.5 um and the latch PMOS to
6 um by 0.3 um. This gave 1.75 mV over 48 seeds at tt and 2.14 mV over the 12 samples of the bench at
fast_hot, which misses the 1.5 mV. Larger devices alone did little, because the tail drew so much
current that the pair reached the latch's trip with a large overdrive and a low gain, and the latch
offset was hardly divided. The tail is now 2 um by 0.5 um. The pair then integrates longer at a lower
overdrive, and the latch offset is divided by a larger gain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Standard deviation, samples 1 to 12
     - Largest sample
     - Slowest decision, nominal devices
   * - tt
     - 0.53 mV
     - 1.05 mV
     - 1.44 ns
   * - slow_cold
     - 0.51 mV
     - 0.93 mV
     - 2.10 ns
   * - fast_hot
     - 0.67 mV
     - 1.21 mV
     - 1.28 ns

These figures come from ``signoff sim signoff/dacsmoothingfilter.toml comparator --corner CORNER`` on
the schematic. Seeds 13 to 48 of the same comparator at tt, run outside the bench, gave 1.10 mV, so the
12 samples of the bench are a favourable draw and the standard deviation is closer to 1 mV.
