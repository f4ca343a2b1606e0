Operating point of the headroom testbench
=========================================

The headroom testbench started its transient from an operating point with en low, where every switch is
open and the clock generator is held. At slow_cold that operating point failed in gmin and source stepping
and converged only through ngspice's transient fallback, so the figures rested on an unconfirmed state. At
tt it converged by gmin stepping.

The testbench now starts from zero with en low (uic), the power-up state that the filter transients also
start from. The virtual-ground common mode then settles with a time constant of about 0.12 us, because each
clock removes only the branch capacitor's share of its error, so the run is 1.2 us long and the figures are
averaged from 1.1 us to 1.2 us. In an ngspice run of the slow_cold deck (schematic, nominal, common mode
printed every 0.1 us) the common mode of INT3's virtual ground was 0.2947 V at 0.7 us, 0.2912 V at 0.9 us and
0.2906 V at 1.1 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input pair vgs, INT3 and INT1
     - Tail voltage, INT3 and INT1
   * - tt
     - 0.4686 V, 0.4686 V
     - 0.4096 V, 0.4115 V
   * - slow_cold
     - 0.5309 V, 0.5311 V
     - 0.2539 V, 0.2576 V
   * - fast_hot
     - 0.3894 V, 0.3894 V
     - 0.5793 V, 0.5799 V

The figures come from ``signoff sim signoff/dacsmoothingfilter.toml headroom --corner tt,slow_cold,fast_hot``
on commit afd0562, schematic. With the old start the same corners gave 0.4685 V and 0.4078 V (tt) and 0.5309 V
and 0.2509 V (slow_cold) for the largest vgs and the smallest tail voltage.
