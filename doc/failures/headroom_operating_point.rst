Operating point of the headroom testbench
=========================================

The headroom testbench started its transient from an operating point with en low, where every switch is
open and the clock generator is held. At slow_cold that operating point failed in gmin and source stepping
and converged only through ngspice's transient fallback, so the figures rested on an unconfirmed state. At
tt it converged by gmin stepping.

The testbench then started from zero with en low (uic), the power-up state that the filter transients also
start from. The virtual-ground common mode then settles with a time constant of about 0.12 us, because each
clock removes only the branch capacitor's share of its error, so the run was made 1.2 us long and the figures are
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

Cause
-----

Scratch copies of the slow_cold deck, cut down to one operating point, placed the failure in the clock
generator. Alone it converged only by source stepping. The filter with its phases held by sources converged
by dynamic gmin stepping, and the two together failed in every homotopy. With en low the gated clocks
clk_low and clk_high are both high, so both nodes of the cross-coupled request pair are pulled low, and
every phase is low with its complement high.

Fix
---

Node sets at that held state (ph1, ph1e, ph2, ph2e, request1 and request2 at 0 V, the four complements at
VDD) let dynamic gmin stepping converge at tt, slow_cold and fast_hot. The testbench again starts its
transient from the operating point, without uic, and the run length and the windows are unchanged, since
the settling after en rises is the circuit's own. The floating plates now start from the leakage solution
instead of zero, which moved no figure by more than 0.05 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input pair vgs, INT3 and INT1, before and after
     - Tail voltage, INT3 and INT1, before and after
   * - tt
     - 0.46861 V, 0.46866 V; 0.46861 V, 0.46866 V
     - 0.41106 V, 0.41287 V; 0.41107 V, 0.41288 V
   * - slow_cold
     - 0.53092 V, 0.53107 V; 0.53092 V, 0.53107 V
     - 0.25412 V, 0.25812 V; 0.25407 V, 0.25806 V
   * - fast_hot
     - 0.38949 V, 0.38949 V; 0.38949 V, 0.38949 V
     - 0.58288 V, 0.58281 V; 0.58288 V, 0.58281 V

Before is ``signoff sim signoff/dacsmoothingfilter.toml headroom --corner tt,slow_cold,fast_hot -j 2`` on
commit b8b5f1d, after is the same command at tt and at slow_cold and fast_hot on commit bd7e2e5, both with the
drawn core extracted. The largest change, 0.05 mV of tail voltage at slow_cold, is far below a tenth of the
smallest margin (6.9 mV of vgs at slow_cold). The run at tt took 171 s of CPU time before and 192 s after (user
time of the command, each run alone at tt on a machine shared with other runs). Both runs took the same number
of time points (27637 and 27629) and the operating point itself takes about 1.3 s, so the difference is the
machine's load.
