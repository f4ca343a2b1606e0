Output kick past the swing budget
=================================

The swing budget holds every OTA output within 0.25 V of vcmo a side at full scale, so that each device of
the output stack keeps its saturation voltage at 1.08 V. With 1.6 pF of padding on INT1 and INT2 the thd
bench read 0.232 V at tt. The padding was cut to 0.8 pF on INT1 and 0.3 pF on INT2 so that the integrators
settle within 11 ns at slow devices, low supply and 85 C (Settling tail hidden by the window end). On the
lighter load the switch charge at the end of each integrating phase kicks the output past the signal's
peak (Cause, below). The thd bench at commit 778b800, ota extracted, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - INT1
     - INT2
     - INT3
     - THD
   * - tt
     - 0.2583 V
     - 0.2526 V
     - 0.2221 V
     - -71.6 dB
   * - slow_cold
     - 0.2476 V
     - 0.2467 V
     - 0.2225 V
     - -63.2 dB
   * - fast_hot
     - 0.2707 V
     - 0.2594 V
     - 0.2217 V
     - -74.4 dB

The kick is sharpest where the switches are fastest. At 1.08 V, where the budget binds, the swing is met.
At tt and fast_hot the supply is 1.2 V and 1.32 V, and the same peak leaves the output stack more headroom
than the budget assumes, but the row is held at every corner. The 1.6 pF padding met the budget and missed
the settling row by 1.9 ns, and 1.0 pF on both outputs missed settling by 0.74 ns. The swing was not
measured there.

Cause
-----

A scratch copy of the thd deck of a fast_hot run at commit 85dfbf9 (schematic, ota extracted) wrote both
sides of the INT1 and INT2 outputs and virtual grounds. A zero-volt source in series with every connection
to those nodes gave the charge that each branch, integrating capacitor, padding and ota delivered across
each phase edge. The copy read the same swing as the bench (0.2708 V on INT1, 0.2596 V on INT2). The peak
of INT1 lies between the fall of ph2 and the rise of ph1, and the peak of INT2 at the same point of the end
of ph1. The rise of the other phase lowers the output again, so the peak is built by two edges, not by
three as an earlier trace at commit 3aa8b61 had read it.

.. list-table:: Steps across the end of the integrating phase, fast_hot, commit 85dfbf9
   :header-rows: 1

   * - Output
     - Edge
     - Common mode
     - Differential, a side
     - Largest charges, high side and low side
   * - INT1
     - ph2e falls
     - +32 mV
     - -0.5 mV
     - +16.7 fC on each virtual ground from each of the top-plate gates of C11 and C11'
   * - INT1
     - ph2 falls
     - +25 mV
     - +17 mV
     - +35.0 and +35.8 fC from the bottom-plate gates of C11 and C12 at 0.92 V, +5.3 and +4.8 fC at 0.49 V
   * - INT2
     - ph1e falls
     - +26 mV
     - -0.4 mV
     - +17.7 fC on each virtual ground from the top-plate gate of C12, +7.5 fC from that of C13 through C13
   * - INT2
     - ph1 falls
     - +14 mV
     - +10 mV
     - +37.4 fC from the bottom-plate gate of C13 at 0.91 V, +2.9 fC at 0.46 V

At the early edge every tg_top leaves about +17 fC on each side, because the overlap of its 56 um pmos,
whose gate rises, couples more charge than the channel charge and feedthrough of its 8 um nmos take away.
On a virtual ground this charge is common mode, which the differential loop does not remove. It raised the
virtual-ground common mode of INT1 by 50 mV, and C01 carried most of it to the output, whose common mode
only the CMFB holds. The rest-switch gate of the next branch (C12 on INT1, C13 on INT2) adds its charge
through its capacitor, whose driven plate is still on the output. At the late edge the bottom-plate gates
on the output release their channel charge. It is largest on the high side, where the pmos of the tg is
far into inversion, so it adds to both the differential and the common-mode step. The ota removes the
differential part within about 1 ns and the CMFB the common mode over several nanoseconds.

The charge that a tg_top leaves when its early phase falls was taken against its pmos width in a second
scratch deck (a tg_top between 0.5 pF and 1 pF at VDD/4, its nmos at 8 um, the early phase and its
complement switching in 150 ps, kit models at each corner). The sum over both sides, in fC:

.. list-table::
   :header-rows: 1

   * - pmos width
     - tt
     - slow_cold
     - fast_hot
     - ss, 1.08 V, 85 C
   * - 56 um
     - +32.9
     - +30.3
     - +35.7
     - +29.4
   * - 20 um
     - +3.2
     - +4.1
     - +2.1
     - +3.6
   * - 16 um
     - -0.2
     - +1.1
     - -1.7
     - +0.7
   * - 8 um
     - -7.0
     - -4.9
     - -9.4
     - -5.3

Attempts
--------

#. Balanced top-plate gates (commit a672a91). The pmos of tg_top was cut from 56 um to 16 um, twice the
   nmos width, where its net charge stays within 2 fC at every corner. The pmos carries little current at
   VDD/4, so the nmos still sets the gate's resistance. The load on ph1eb and ph2eb fell from 0.95 pF to
   0.27 pF, the clock drivers were left at their width, and the clkgen and strobe benches loaded those
   lines with 270 fF. Each swing and THD figure below is from ``signoff sim
   signoff/dacsmoothingfilter.toml thd --corner CORNER --out build/runs/NAME`` (schematic, ota extracted).
   The fast_hot row before the change is the run of commit 85dfbf9. CPU is the user time of each command.

   .. list-table::
      :header-rows: 1

      * - Corner
        - INT1
        - INT2
        - INT3
        - THD
        - CPU
      * - fast_hot, before
        - 0.2707 V
        - 0.2594 V
        - 0.2217 V
        - -74.35 dB
        - 319 s
      * - fast_hot
        - 0.2447 V
        - 0.2443 V
        - 0.2154 V
        - -74.01 dB
        - 303 s
      * - tt
        - 0.2363 V
        - 0.2406 V
        - 0.2173 V
        - -70.53 dB
        - 331 s
      * - slow_cold
        - 0.2284 V
        - 0.2369 V
        - 0.2176 V
        - -62.09 dB
        - 328 s

   The trace of this change at fast_hot shows no step at the early edge (below 1 mV). What remains of the
   peak is the late edge, +26 mV of common mode and +17 mV of differential on INT1. Settling at slow_cold
   and 85 C (10.66 ns, 160 s), the drawn core's integrator there (10.66 ns, 130 s), stability at fast_hot
   (72.3 deg, 81 s), image rejection at tt (61.7 dB, 161 s) and startup at all three corners (at most
   0.80 us, 180 to 204 s each) were met. The clkgen bench with seeds 1 to 3 met every row at tt and
   fast_hot (191 s and 236 s), but at slow_cold the gap reached 0.7275 ns against 0.7 ns (186 s). The
   lighter early complements rise sooner, 33 ps after their early phase falls at slow_cold against 72 ps
   before, and the gap from each early phase to the other late phase, which the bench counts from the
   later of the two gate edges, grew by 38 ps. Halving the early-complement pre-drivers in a scratch copy
   of the clkgen deck brought the gap back, but it moved the lead from 0.368 ns to 0.382 ns at slow_cold
   without mismatch, against a limit of 0.4 ns, through the cross pair that keeps the two rails in step.
   Not kept.

#. Balanced top-plate gates with the clock load held (commit 85e2b72). The tg_top of attempt 1, with a
   0.68 pF cap_cmim from each early complement to vss in the filter netlist. Each line again carries
   0.95 pF (0.27 pF of pmos gates and the capacitor), so the clock generator's edges are those of the
   last sign-off. The clkgen and strobe benches load the early complements with 950 fF again. The
   capacitors switch the 0.68 pF a line that the wider pmos gates switched before. Same commands as
   attempt 1:

   .. list-table::
      :header-rows: 1

      * - Corner
        - INT1
        - INT2
        - INT3
        - THD
        - CPU
      * - fast_hot
        - 0.2451 V
        - 0.2460 V
        - 0.2159 V
        - -73.08 dB
        - 322 s
      * - tt
        - 0.2368 V
        - 0.2417 V
        - 0.2176 V
        - -70.51 dB
        - 313 s
      * - slow_cold
        - 0.2288 V
        - 0.2374 V
        - 0.2179 V
        - -62.16 dB
        - 310 s

   The row is met at every corner, by 4.0 mV at fast_hot. THD is 1.0 to 1.3 dB lower than at the last
   sign-off and stays met. The sweep of the top-plate gates in THD at slow_cold on the output stack's
   headroom found the same trend, a wider pmos gaining up to 0.9 dB there. The other rows on the same
   commit:

   .. list-table::
      :header-rows: 1

      * - Command
        - Figures
        - CPU
      * - ``settling --corner slow_cold --at temp=85``
        - 9.67, 10.66 and 8.11 ns (INT1, INT2, INT3), against 10.78 ns at the last sign-off
        - 151 s
      * - ``settling --corner slow_cold --at temp=-20``
        - 8.42, 10.33 and 8.28 ns, against 10.43 ns at commit 778b800
        - 151 s
      * - ``stability --corner fast_hot``
        - 72.3 deg differential, 100.7 deg common mode, 71.1 deg boost, 76.3 dB, pole ratio 4.85
        - 66 s
      * - ``image --corner tt``
        - 61.6 dB
        - 185 s
      * - ``startup --corner tt``, ``slow_cold``, ``fast_hot``
        - 0.70, 0.80 and 0.58 us, final error 0.8, 7.9 and 5.5 mV
        - 160, 217 and 165 s
      * - ``clkgen --corner tt``, ``slow_cold``, ``fast_hot``, each ``--samples 3``
        - gap 0.219 to 0.543, 0.265 to 0.696 and 0.208 to 0.473 ns, lead 0.252 to 0.288, 0.334 to 0.385
          and 0.207 to 0.236 ns, as at the last sign-off
        - 217, 193 and 172 s
      * - ``calibration --corner tt --samples 0``
        - offset 0.70 mV at done and 0.5 us later, no wrong decision, done at 8.53 us
        - 695 s
      * - ``response --corner tt``
        - 0.046 dB flatness, 43.4 dB attenuation at 9 MHz, 5.67 mW against 5.63 mW at the last sign-off
        - 390 s
      * - ``integrator --corner slow_cold --at temp=85`` (drawn core configuration)
        - 10.66 ns
        - 111 s

   Every command is ``signoff sim`` on signoff/dacsmoothingfilter.toml, except the integrator bench,
   which belongs to the drawn core's configuration. Not run on this
   commit: settling at tt and fast_hot, the drawn core at -20 C and at fast_hot, calibration with mismatch
   seeds or at other corners, response at other corners, strobe, switch, headroom, trim, comparator, noise
   and the planted faults.

Attempt 2 is kept. What remains of the peak is the channel charge of the bottom-plate gates at the late
edge, +26 mV of common mode and +17 mV of differential on INT1 at fast_hot in the trace of attempt 1.
Dummy gates beside them would cancel it, but they would add up to 0.24 pF to ph1 and ph2, whose drivers
set the gap and lead rows, and would load INT2 in its integrating phase, where settling keeps 0.34 ns of
margin. They were not tried.

The two 0.68 pF capacitors of attempt 2 were later removed, when the clock generator was sized for the gates
and lines that it drives (Clock generator on the filter's own gates). The swing and THD were not run again
on that generator.
