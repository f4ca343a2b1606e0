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
