Crossings
=========

The sign-off corners pair slow devices with cold and low supply and fast devices with hot and high
supply. The specification's ranges also allow the other pairings, and the passives vary apart from the
transistors. The shortest bench of every block was run at four crossings by ``make crossings``
(crossings/crossings.toml, the sign-off's cells, options and benches, with the drawn ota and cint extracted)
on the netlists of commit 1a08d57: the clock generator sized for the filter's own gates, without the
early-complement capacitors. The clock generator and strobe benches ran on mismatch samples 1 to 3 at each
crossing, as in the sign-off, and every other bench on nominal devices. The earlier tables, at commits
70f4bf3 and 8600d2a, are in the history of this file.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold_high
     - ss
     - 1.32 V
     - -20 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - tt_passives_wcs
     - tt
     - 1.2 V
     - 27 C
     - wcs
   * - tt_passives_bcs
     - tt
     - 1.2 V
     - 27 C
     - bcs

Every figure holds the limit of its row in the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - slow_cold_high
     - fast_hot_low
     - tt_passives_wcs
     - tt_passives_bcs
   * - differential phase margin, every OTA and phase (at least 60 deg)
     - 71.2 deg
     - 73.5 deg
     - 72.7 deg
     - 72.6 deg
   * - common-mode phase margin (at least 45 deg)
     - 95.3 deg
     - 102.7 deg
     - 97.9 deg
     - 100.9 deg
   * - gain-boost loop phase margin (at least 60 deg)
     - 68.3 deg
     - 73.3 deg
     - 70.2 deg
     - 71.0 deg
   * - OTA DC gain (at least 66 dB)
     - 77.2 dB
     - 72.3 dB
     - 74.9 dB
     - 75.1 dB
   * - folding pole over unity-gain frequency (at least 3)
     - 4.44
     - 4.91
     - 4.72
     - 4.68
   * - input pair gate-source voltage (at most 0.6 V)
     - 0.534 V
     - 0.388 V
     - 0.469 V
     - 0.468 V
   * - tail headroom (at least 0.15 V)
     - 0.430 V
     - 0.409 V
     - 0.412 V
     - 0.410 V
   * - input switch on-resistance (at most 500 Ohm)
     - 115 Ohm
     - 94 Ohm
     - 108 Ohm
     - 108 Ohm
   * - branch switch on-resistance (at most 600 Ohm)
     - 157 Ohm
     - 129 Ohm
     - 147 Ohm
     - 147 Ohm
   * - comparator decision, slowest (at most 5 ns), wrong decisions (none)
     - 1.31 ns, 0
     - 1.62 ns, 0
     - 1.44 ns, 0
     - 1.44 ns, 0
   * - narrowest phase, seeds 1 to 3 (at least 11.5 ns)
     - 11.92 ns
     - 11.92 ns
     - 11.90 ns
     - 11.95 ns
   * - non-overlap gaps, seeds 1 to 3 (0.2 to 0.7 ns)
     - 0.265 to 0.584 ns
     - 0.249 to 0.544 ns
     - 0.273 to 0.604 ns
     - 0.226 to 0.501 ns
   * - early lead, seeds 1 to 3 (0.2 to 0.4 ns)
     - 0.286 to 0.313 ns
     - 0.255 to 0.288 ns
     - 0.294 to 0.325 ns
     - 0.237 to 0.270 ns
   * - comparator clock after ph1 rises, seeds 1 to 3 (at least 4 ns)
     - 6.15 ns
     - 5.62 ns
     - 6.57 ns
     - 5.39 ns
   * - comparator clock ahead of the first switching edge, seeds 1 to 3 (at least 3 ns)
     - 5.42 ns
     - 6.03 ns
     - 4.96 ns
     - 6.33 ns
   * - strobe read margin (at least 0 ns), wrong decisions (none), seeds 1 to 3
     - 16.59 ns, 0
     - 16.97 ns, 0
     - 16.04 ns, 0
     - 17.37 ns, 0
   * - trim reach (at least 18 mV), reversed steps (none), steps
     - 18.8 mV, 0, 0.98 to 1.03 LSB
     - 22.9 mV, 0, 0.98 to 1.03 LSB
     - 20.7 mV, 0, 0.98 to 1.03 LSB
     - 20.7 mV, 0, 0.98 to 1.03 LSB
   * - settling to 0.1%, worst integrator, at the crossing's temperature (at most 11 ns)
     - 7.80 ns
     - 8.69 ns
     - 8.42 ns
     - 7.93 ns

No block stopped working or missed a row at a crossing, so no row was added and none is listed. The narrowest
clock margin is the gap at tt_passives_bcs, 0.226 ns on seed 1 to 3, 26 ps above its limit; the bcs
capacitors shorten the delay lines. The settling figures are from the settling bench at each crossing's own
temperature (-20 C at slow_cold_high, 85 C at fast_hot_low, 27 C at the tt crossings), not from the hottest
and coldest ends that the sign-off's settling row takes. The CPU time of these runs was not recorded.

Settling at every crossing of process, supply and temperature
-------------------------------------------------------------

This table ran on older netlists, before the clock generator lost its early-complement capacitors, and was
not rerun on those of commit 1a08d57; the settling rows of the sign-off and of the table above are the
current figures.

The settling bench, which judges each step against its held phase, was run once at all eight combinations of
process (ss, ff), supply (1.08 V, 1.32 V) and temperature (-20 C, 85 C), with the ota extracted and nominal
devices, on the netlists of commit 6368bb6 (0.6 pF of padding on INT1, none on INT2, the clock lines
loaded). The ss and ff combinations with the passives at wcs and bcs come from the crossings
slow_cold_high and fast_hot_low (``signoff sim crossings/crossings.toml settling --corner
slow_cold_high,fast_hot_low --at temp=-20,85``) and the other four from the sign-off corners slow_cold and
fast_hot at both temperatures.

.. list-table::
   :header-rows: 1

   * - Process, supply, temperature
     - INT1
     - INT2
     - INT3
   * - ss, 1.08 V, -20 C
     - 8.17 ns
     - 10.21 ns
     - 8.55 ns
   * - ss, 1.08 V, 85 C
     - 9.47 ns
     - 10.44 ns
     - 8.23 ns
   * - ss, 1.32 V, -20 C
     - 6.94 ns
     - 7.59 ns
     - 6.04 ns
   * - ss, 1.32 V, 85 C
     - 8.26 ns
     - 8.87 ns
     - 7.12 ns
   * - ff, 1.08 V, -20 C
     - 6.68 ns
     - 7.28 ns
     - 6.33 ns
   * - ff, 1.08 V, 85 C
     - 7.97 ns
     - 8.52 ns
     - 7.41 ns
   * - ff, 1.32 V, -20 C
     - 6.16 ns
     - 6.65 ns
     - 5.93 ns
   * - ff, 1.32 V, 85 C
     - 7.39 ns
     - 7.98 ns
     - 7.09 ns

Low supply with slow devices is the worst case at both temperatures, and the locked settling rows hold it,
so no crossing was kept as a row of the project's own: the nearest crossing outside the sign-off corners,
ss at 1.32 V and 85 C, keeps 2.1 ns of margin.
