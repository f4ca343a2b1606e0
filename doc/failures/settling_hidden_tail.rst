Settling tail hidden by the window end
======================================

The settling measure took the value at the end of the integration window as the final value, so a tail
still moving there was never seen. The settling bench now holds the clock for 100 ns in the phase of each
integrator's largest step and judges the step against the mean of its last 10 ns (Design review, R22).
Through the held phases the filter as it stood missed the 11 ns limit badly. The bench
ran at the configuration's reltol of 1e-4 at commit 86768b3, with the ota extracted from its layout before
the common-centroid redraw:

.. list-table::
   :header-rows: 1

   * - Corner
     - INT1
     - INT2
     - INT3
   * - tt, -20 C
     - 8.98 ns
     - 9.33 ns
     -
   * - tt, 85 C
     - 10.70 ns
     - 11.01 ns
     -
   * - slow_cold, -20 C
     - 10.65 ns
     - 12.04 ns
     - 8.55 ns
   * - slow_cold, 85 C
     - 12.23 ns
     - 12.90 ns
     - 8.25 ns

(The tt run's INT3 hold fell past the end of the run and was lengthened before the slow_cold run.) Two
causes show in the error against time. At 85 C the main loop is slow: the stability bench puts the
integrating loop of INT1 at 92 MHz and of INT2 at 105 MHz at slow_cold and 85 C. At -20 C a tail of 0.05%
to 0.1% of the step decays with 2.5 to 6 ns, which is the doublet of the PMOS gain-boost loops, whose unity
gain lies at 86 to 106 MHz, under the main loops.

Raising the whole bias current showed how little current buys: 20% and 40% more input current gave
11.79 ns and 10.98 ns for INT2 at slow_cold and 85 C, since the input pair is in moderate inversion there.

Attempts, each with the settling bench at slow_cold:

#. Gain-boost loops at twice their current, the sense and mirror devices twice as wide (schematic ota).
   INT2 settled in 10.33 ns at -20 C and 11.07 ns at 85 C, and the folding-pole ratio fell to 2.49 against
   3, because the boost doublet's lag reached the main loop. The same current with the sense devices
   unchanged gave 11.43 ns, and three times the current 12.06 ns, since the denser sense devices pulled the
   fold nodes towards the sinks' triode edge. Not kept.
#. The padding on the INT1 and INT2 outputs cut from a 16-unit cint (1.6 pF) to one 1.0 pF cap_cmim a side,
   bottom plate on vss. On the schematic ota INT2 settled in 9.82 ns at -20 C and 10.31 ns at 85 C, with at
   least 72.6 degrees of margin holding at slow_cold and fast_hot. On the redrawn ota, extracted, it took
   11.13 ns and 11.74 ns: the extraction adds about 1.4 ns at 85 C. Not kept.
#. INT1's padding cut to 0.6 pF and INT2's removed, since INT2's 3.2 pF integrating capacitor alone holds its
   loop in the holding phase. With the ota extracted the worst integrator settled in 10.21 ns at -20 C and
   10.44 ns at 85 C, and the stability bench at slow_cold and fast_hot gave at least 70.3 degrees of
   differential margin. The thd bench at slow_cold then put INT2's output 0.2545 V above vcmo against the
   0.25 V swing budget: with so little load, the plate of the next branch kicks the output when it joins at
   the start of the integrating phase. INT1 at 0.8 pF and INT2 at 0.3 pF (commit 778b800) settle in
   10.43 ns at -20 C and 10.78 ns at 85 C (INT2, extracted) with at least 71.2 degrees of margin, and
   hold the swing at slow_cold (0.2476 V), but not at tt (0.2583 V) or fast_hot (0.2707 V, INT1), where
   the faster switches sharpen the kick. That padding is kept, because settling is a row of the
   specification and the swing budget is the design's own guard for THD and headroom, which the thd row
   (-63.2 dB at slow_cold, -71.6 dB at tt, -74.4 dB at fast_hot) and the headroom rows still meet. The
   output_swing row stays listed as unmet (Output kick past the swing budget).

A slow tail of about 0.1% of the step with a 5 to 7 ns time constant remains at slow_cold and -20 C, on
the schematic as well as extracted. Four times the CMFB sense capacitance made INT2 slower, not faster (10.36 ns
against 9.82 ns on the schematic). The tail's source was not traced.
