Output kick past the swing budget
=================================

The swing budget holds every OTA output within 0.25 V of vcmo a side at full scale, so that each device of
the output stack keeps its saturation voltage at 1.08 V. With 1.6 pF of padding on INT1 and INT2 the thd
bench read 0.232 V at tt. The padding was cut to 0.8 pF on INT1 and 0.3 pF on INT2 so that the integrators
settle within 11 ns at slow devices, low supply and 85 C (Settling tail hidden by the window end). At the
start of each integrating phase the bottom plate of the next branch (C12 on INT1, C13 on INT2) joins the
output with the other integrator's voltage on it, and on the lighter load that kick now reaches past the
signal's peak. The thd bench at commit 778b800, ota extracted, gave:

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
than the budget assumes, but the row is held at every corner and is listed as unmet. No attempt to reduce the
kick itself has been made. The 1.6 pF padding met the budget and missed the settling row by 1.9 ns, and
1.0 pF on both outputs missed settling by 0.74 ns; the swing was not measured there.

A later trace of INT1 in the thd bench at fast_hot (a scratch copy of the bench's deck at commit 3aa8b61,
writing both sides of V1) found the peak of 0.268 V at the end of ph2, not at the start of the integrating
phase. About 0.064 V of it is common mode, which rises in three steps of 0.02 to 0.03 V as ph2e falls, ph2
falls and ph1 rises, and decays over several nanoseconds through the common-mode loop. The differential
output moves by 0.035 V at the same edges. Charge injection and clock feedthrough of the switches on the
output and virtual-ground nodes are the likely source, and the branch plate's differential kick is the
smaller share. No change has been tried.
