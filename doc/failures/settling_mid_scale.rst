Settling from mid-scale
=======================

The settling bench stepped the DAC only from minus to plus full scale and judged INT2 in the fourth ph1
after the step, where its output starts far from its common mode. Each integrator's first integrating
phase after a step from mid-scale, where its output starts at its common mode, was never judged. The
step deck now runs three steps: minus to plus full scale as before, and mid-scale to plus and to minus
full scale, each integrator judged in its first integrating phase after the step, held for 100 ns.

On the ota extracted and every other cell from its schematic, signoff sim of the settling bench at
slow_cold gave:

.. list-table::
   :header-rows: 1

   * - Step
     - INT1
     - INT2
     - INT3
   * - minus to plus full scale, -20 C
     - 8.41 ns
     - 10.34 ns
     - 8.28 ns
   * - mid-scale to plus full scale, -20 C
     - 9.37 ns
     - 12.85 ns
     - 10.21 ns
   * - mid-scale to minus full scale, -20 C
     - 9.38 ns
     - 13.43 ns
     - 11.77 ns
   * - worst of the three, 85 C
     - 9.02 ns
     - 10.77 ns
     - 8.44 ns

INT2's first step from mid-scale is 29 mV, so its 0.1% band is 29 uV. At 11 ns it still lies 41 uV
from its final value, and the error decays with about 7 ns.

The small steps also showed a fault in the measure: the top-plate switch's glitch is under way within the
simulator step in which the early phase reaches 90% of its fall, so the value interpolated at the window's
end already carried 42 uV of it and the post stopped. Each window now ends 0.5 ns before that crossing.

Cause
-----

Runs of the step from mid-scale to plus full scale at slow_cold and -20 C, with every node saved, put the
tail in the ota's switched-capacitor common-mode feedback. Each 55 fF sense unit rests on vcmo in one phase
and joins its output in the other, through transmission gates of 1 um NMOS and 2 um PMOS at 0.13 um. At
mid-supply at ss, 1.08 V and -20 C both devices of such a gate are near their thresholds (Transmission gate
at mid-supply at slow_cold), so the plates of the units that had just joined INT2's outputs still lay 9 mV
apart, differentially, 11 ns into the phase, against 40 uV on the outputs themselves, and they closed
with about 8 ns. The current that charges them is a differential load on the OTA's output, which the OTA
carries with an input error of the same shape, so the output follows it. When the outputs start far from
mid-supply one device of each gate is well on, which is why the steps from full scale settled in time.

What was ruled out first, each with the same run (INT2 on the extracted ota, 12.85 ns):

- both gain-boost loops replaced by ideal amplifiers (gain 100, 300 MHz): 12.61 ns;
- the NMOS boost at twice its current: 12.84 ns;
- the ota from its schematic instead of its extraction: 10.88 ns, so the extraction's wiring adds to the
  tail but does not make it.

Attempts
--------

#. The eight gates of the sense units' driven plates (four to vcmo, four to the outputs) at 4 um NMOS and
   8 um PMOS, still at 0.13 um, the top-plate gates on vbn and cmfb unchanged: 9.78 ns for INT2 in the
   same run, and 9.35 ns at eight times the width. Not kept, since the length sits where the halo implant
   raises the threshold.
#. The same gates as the other mid-supply gates of the design: 0.2 um long, past the halo, the NMOS in
   one 4 um finger and the PMOS twice as wide in two fingers. The ota redrawn (DRC and LVS clean) and
   re-extracted, and the clock generator's bench loads updated to the new gates. Kept. signoff sim of the
   settling bench at every corner gave, worst integrator over the three steps:

   .. list-table::
      :header-rows: 1

      * - Corner
        - -20 C
        - 85 C
      * - tt
        - 7.48 ns
        - 8.87 ns
      * - slow_cold
        - 9.21 ns
        - 10.02 ns
      * - fast_hot
        - 6.85 ns
        - 8.21 ns

   At slow_cold and -20 C INT2 settles in 9.19 ns and 9.21 ns from mid-scale and 8.85 ns from minus full
   scale. The worst is now the step from minus full scale at 85 C (10.02 ns, INT2), where the main loop
   is slowest. signoff sim of the stability bench at every corner: differential margins from 72.1
   degrees, common-mode margins from 99.3 degrees, gain-boost margins from 70.2 degrees, DC gain from
   72.8 dB. The ota grew from 37415 um2 to 41037 um2.

The other rows to watch, on the same netlists (commit 926f0d4), each at the corners named:

- start-up (signoff sim, every corner): at most 0.775 us, at slow_cold;
- clock generator (signoff sim, every corner, nominal and seeds 1 to 3), whose bench loads carry the new
  gates: gaps 0.2408 to 0.653 ns, leads 0.2544 to 0.3581 ns;
- thd at slow_cold and tt: -64.16 dB and -70.76 dB, the largest swing 0.2402 V and 0.2468 V a side. These
  two ran as signoff wrote their decks, through ngspice directly with no time-out, because the signoff sim
  runs stopped at the bench's default time-out of 30 minutes while other simulations shared the machine;
  the thd run at slow_cold took 2039 s of user time. The bench now has a time-out of 60 minutes;
- calibration at slow_cold, seeds 1 to 3 (signoff sim): calibrated offsets of 0.12 to 0.94 mV, no
  decision against its trip point, done at 8.525 us;
- model (signoff sim, nominal at every corner): agreement within 0.138 dB, forced offsets 0.463 to 1.015 mV.

The whole sign-off of the changed circuit is in the README.
