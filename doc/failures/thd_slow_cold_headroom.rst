THD at slow_cold on the output stack's headroom
===============================================

At slow_cold the THD of a full-scale 625 kHz tone was -59.8 dB against the limit of -60 dB, third-order
(H3 -60.0 dB, H5 -73.6 dB, H2 -105 dB), while tt gave -67.25 dB (``signoff sim
signoff/dacsmoothingfilter.toml thd --corner tt``, schematic) and fast_hot -74.4 dB. At 1.08 V the INT1
output swings from 0.318 V to 0.765 V about vcmo at 0.543 V. The regulated cascodes held the fold nodes at
0.195 V and the load drains at 0.178 V below vdd, and with the cascodes' saturation voltages of 0.11 V
(NMOS) and 0.135 V (PMOS) the output had room from 0.30 V to 0.77 V, so both peaks reached the edge of it.
A DC sweep of one OTA at slow_cold with unity feedback of the output difference showed the open-loop gain
falling from 73.3 dB at rest to 68.7 dB at 0.215 V a side and 64.3 dB at 0.245 V, limited mostly by the
PMOS side.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - THD tt
     - THD slow_cold
     - THD fast_hot
   * - 1
     - fold-node and load-drain references from 0.2 V to 0.15 V (rppd of 7.5 kOhm in place of 10 kOhm
       in the bias cell)
     - -67.14 dB
     - -60.06 dB
     - -74.57 dB

The figures come from ``signoff sim signoff/dacsmoothingfilter.toml thd --corner CORNER`` on the schematic
with nominal devices. With attempt 1 the fold nodes sit at 0.152 V and the load drains at 0.139 V below
vdd at slow_cold. The sinks keep 30 mV over their saturation voltage and the loads only a few mV, which
costs no DC gain because the boosts hold both nodes. The same DC sweep now gives 70.5 dB at 0.213 V a side
and 68.5 dB at 0.243 V. The other rows were run again at the corners below after the change.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_cold
   * - OTA DC gain, every OTA in both phases
     - 74.5 dB
     - 72.8 dB
   * - folding pole over unity-gain frequency
     - 5.01
     - 4.42
   * - differential phase margin
     - 75.5 deg
     - 74.0 deg
   * - common-mode phase margin
     - 100.3 deg
     - 94.5 deg
   * - input pair gate-source voltage
     - 
     - 0.531 V
   * - tail headroom
     - 
     - 0.260 V
   * - settling to 0.1%, worst integrator
     - 
     - 9.83 ns

Cause that remains
------------------

The headroom was not the main source. The gain curve became much flatter but THD at slow_cold moved by
only 0.26 dB. The held samples of the run show the third harmonic already in V1 (-55.7 dB at the end of
ph2), and settling within each phase is complete to better than 0.01 mV. A testbench of the input
sampling alone (the 1 kOhm source, the tg_in isolation gate, the C11 branch with its tg switches and
ideal phases, at slow_cold) gives H3 -64.3 dB, H5 -68.4 dB and H7 -73.3 dB on the sampled charge. The
branch transmission gate reaches 562 Ohm at 0.6 V and 45 Ohm at 0.15 V at slow_cold, so the tracking lag
of the sampling capacitor depends on the signal. Doubling the tg_in gate leaves the figure at -64.4 dB,
doubling the branch gate gives -66.7 dB, and a sampling capacitor starting from the input instead of from
V1 gives the same -64.5 dB, so it is the tracking lag and not the step from V1. With attempt 1 the row is
met by 0.06 dB. A wider margin needs lower on-resistance at mid-supply in the branch switches, which are
outside the bias cell.

Doubling every transmission gate of the filter instead gives -57.5 dB at slow_cold, which points at the
charge that the gates leave on the virtual grounds more than at their resistance.

Attempt 1 withdrawn
-------------------

With the fold nodes at 0.15 V the sinks run close to the edge of saturation, and the output common mode
moved further from vcmo. The sign-off's startup bench on the drawn core then ended 24 to 26 mV from the
target at slow_cold against the 20 mV band, and 18.7 mV at tt, so the row failed. With the references
back at 0.2 V (10 kOhm) it ends 18.1 to 19.3 mV away and settles in 0.93 us at slow_cold
(``signoff sim signoff/dacsmoothingfilter.toml startup --corner slow_cold``, extracted ota and cint),
and THD at slow_cold is -59.39 dB with attempt 2 in place.

Attempt 2 and the drawn ota
---------------------------

Attempt 2 samples the input through two branch gates in parallel (the input branch of the netlist),
which halves the on-resistance that sets the tracking lag. By then the whole-filter benches simulated the
drawn ota from its extraction. On that circuit slow_cold gives -59.25 dB without attempt 2 and
-59.83 dB with it (``signoff sim signoff/dacsmoothingfilter.toml thd --corner slow_cold``, extracted ota
and cint), so the extracted wiring costs about 0.8 dB and attempt 2 wins back 0.6 dB. The row is
missed by 0.17 dB with attempt 1 and by 0.61 dB without it. The next attempt was on the gates themselves.

Attempt 3: smaller top-plate gates
----------------------------------

Each run below is ``signoff sim signoff/dacsmoothingfilter.toml thd --corner slow_cold`` (extracted ota and
cint) on a scratch copy of commit 0f99548 with one change to netlist/branch.spice or netlist/filter.spice.
Ideal switches (ngspice ``sw`` elements of fixed on-resistance) stood in for gates in the diagnosis only;
none is in the product. The unchanged circuit gave -59.39 dB.

.. list-table::
   :header-rows: 1

   * - Change, every branch unless named
     - THD slow_cold
   * - top-plate gates ideal, 150 Ohm
     - -63.34 dB
   * - driven-plate (bottom) gates ideal, 150 Ohm
     - -72.47 dB
   * - driven-plate gates ideal, 600 Ohm
     - -71.70 dB
   * - driven-plate gates of phase t only ideal
     - -61.31 dB
   * - driven-plate gates of phase s only ideal (input branch included)
     - -62.75 dB
   * - the input branch's two sampling gates only ideal
     - -60.73 dB
   * - the input isolation gates (tg_in) ideal
     - -61.30 dB
   * - every branch gate and tg_in ideal
     - -80.51 dB
   * - driven-plate gates without junction areas
     - -59.39 dB
   * - driven-plate gates at half width
     - -58.42 dB
   * - driven-plate gates at twice the width
     - -59.88 dB
   * - top-plate gates nmos 12 um, pmos 56 um
     - -62.09 dB
   * - top-plate gates nmos 12 um, pmos 28 um
     - -61.91 dB
   * - top-plate gates nmos 12 um, pmos 28 um, driven-plate gates at twice the width
     - -62.61 dB
   * - top-plate gates nmos 24 um, pmos 112 um
     - -60.25 dB
   * - top-plate gates nmos 12 um, pmos 112 um
     - -62.52 dB
   * - top-plate gates nmos 6 um, pmos 28 um
     - -62.61 dB
   * - top-plate gates nmos 8 um, pmos 56 um
     - -62.66 dB

A linear 600 Ohm driven-plate switch is as good as a 150 Ohm one, and the junctions do not matter, so
neither the size of the on-resistance nor the junction capacitance is the cause. What matters is how the
on-resistance moves with the signal, together with the top-plate gate's channel charge. The top plate
opens first, and its channel charge splits between vcmi (or the virtual ground) and the capacitor, whose
driven plate still leads through a transmission gate to the signal. That gate runs from 45 Ohm near the
rails to 582 Ohm at mid-supply at slow_cold, an even function about the common mode, so the share that
stays on the capacitor carries a third harmonic in the differential signal. Halving the driven-plate
gates makes it worse and doubling them helps a little; cutting the top-plate nmos helps most. The top-plate
pmos never conducts at vcmi (VDD/4), but its overlap takes back the nmos's clock feedthrough: doubling
it with the nmos unchanged gained 0.9 dB.

The product now has a top-plate gate of its own, cells/tg_top.spice: nmos 8 um, pmos 56 um, on both
top-plate switches of every branch. Each early phase then drives 0.15 pF of nmos gate in place of
0.45 pF, and the clock generator was resized for the loads (doc/failures/clkgen_mismatch_window.rst,
attempt 3). With that generator, THD is -72.02 dB at tt, -63.75 dB at slow_cold and -73.34 dB at
fast_hot, the row met with 3.75 dB to spare (``signoff sim signoff/dacsmoothingfilter.toml thd --corner
CORNER``, extracted ota and cint). Settling at slow_cold with the 8 um gate was 10.22 ns against 11 ns,
since vcmi leaves the nmos 0.6 V of overdrive. The attempt 2 gate stays: the input branch's sampling
gates still count (-60.73 dB when they alone are ideal).

The top-plate pmos was later cut to 16 um, where its overlap cancels the nmos's charge, to take the
common-mode kick off the OTA outputs (Output kick past the swing budget, attempt 2). As the sweep above
suggests, that cost THD: -62.16 dB at slow_cold and -70.51 dB at tt on that commit.
