Crossings
=========

The sign-off corners pair slow devices with cold and low supply and fast devices with hot and high
supply. The specification's ranges also allow the other pairings, and the passives vary apart from the
transistors. The shortest bench of every block was run once at four crossings with nominal devices, by
``make crossings`` (crossings/crossings.toml, the sign-off's cells, options and benches, with the drawn
ota and cint extracted) at commit 8600d2a, with tg_top on the top plates and the resized clock generator (the earlier
table, at commit 70f4bf3, is in the history of this file).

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
     - 74.8 deg
     - 75.7 deg
     - 75.5 deg
     - 75.7 deg
   * - common-mode phase margin (at least 45 deg)
     - 96.2 deg
     - 101.6 deg
     - 98.2 deg
     - 100.2 deg
   * - gain-boost loop phase margin (at least 60 deg)
     - 68.0 deg
     - 72.6 deg
     - 69.8 deg
     - 70.4 deg
   * - OTA DC gain (at least 66 dB)
     - 77.2 dB
     - 72.3 dB
     - 74.9 dB
     - 75.1 dB
   * - folding pole over unity-gain frequency (at least 3)
     - 5.28
     - 6.17
     - 5.68
     - 5.87
   * - input pair gate-source voltage (at most 0.6 V)
     - 0.534 V
     - 0.388 V
     - 0.469 V
     - 0.468 V
   * - tail headroom (at least 0.15 V)
     - 0.432 V
     - 0.411 V
     - 0.413 V
     - 0.413 V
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
   * - narrowest phase (at least 11.5 ns)
     - 11.97 ns
     - 11.96 ns
     - 11.95 ns
     - 11.99 ns
   * - non-overlap gaps (0.2 to 0.7 ns)
     - 0.233 to 0.554 ns
     - 0.220 to 0.513 ns
     - 0.239 to 0.567 ns
     - 0.200 to 0.495 ns
   * - early lead (0.2 to 0.4 ns)
     - 0.258 to 0.293 ns
     - 0.230 to 0.263 ns
     - 0.264 to 0.299 ns
     - 0.231 to 0.264 ns
   * - trim reach (at least 18 mV), reversed steps (none), steps
     - 18.8 mV, 0, 0.98 to 1.03 LSB
     - 22.9 mV, 0, 0.98 to 1.03 LSB
     - 20.7 mV, 0, 0.98 to 1.03 LSB
     - 20.7 mV, 0, 0.98 to 1.03 LSB
   * - settling to 0.1%, worst integrator (at most 11 ns)
     - 9.58 ns
     - 10.16 ns
     - 10.17 ns
     - 9.56 ns

No block stopped working or missed a row at a crossing, so no row was added. The narrowest margin is the
gap at tt_passives_bcs, 0.2001 ns. The runs took 2036 CPU seconds in all. Mismatch samples were not run at the crossings.

Settling at every crossing of process, supply and temperature
-------------------------------------------------------------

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
