dacsmoothingfilter datasheet
============================

.. |run| replace:: the sign-off run of commit 53cfe3a (``.ci/run`` on a fresh clone, SIGNOFF FAIL; see the README)
.. |plotrun| replace:: the sign-off run of commit fb0e6e2 (``.ci/run`` on a fresh clone, SIGNOFF PASS)

dacsmoothingfilter is the transmit-baseband smoothing filter that follows a 10 MS/s DAC on an IHP SG13G2
radio chip. It is a fully differential, third-order LDI leapfrog switched-capacitor lowpass with a 2 MHz
cutoff, clocked at 40 MHz, derived from the doubly terminated Butterworth ladder. Its DC gain is 0.5, so a
1.6 Vpp differential DAC signal gives 0.8 Vpp differential at the output. When enabled, the filter
isolates its input and trims its own output offset through a 5-bit current DAC in the last integrator,
using a comparator on the output and a successive-approximation search that runs twice, the second time
with the comparator's inputs swapped.

Every analog block is a transistor circuit in sg13_lv devices with the kit's cap_cmim and rppd passives.
The integrator core (ota and cint) is drawn and simulated from its extraction. The calibration logic is
synthesisable SystemVerilog.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - differential DAC signal, common mode VDD/2 within 30 mV, through 1 kOhm a side. The codes change just
       after a rising edge of clk, as in the benches (0.3 ns after it). The input is sampled as ph1 ends, just
       after the falling edge of clk; codes that change near that edge fail the THD row at slow_cold.
   * - outp, outn
     - out
     - differential output, 0.8 Vpp at full scale, common mode VDD/2
   * - clk
     - in
     - 40 MHz clock, 49.5% to 50.5% duty, 100 ps edges
   * - en
     - in
     - enable; its rising edge starts the calibration, and low powers the filter down and resets the logic
   * - ibias
     - in
     - 20 uA bias current into the pin
   * - done
     - out
     - calibration done; the input is connected from this edge on
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.08 V to 1.32 V
   * - Temperature
     - -20 C to 85 C
   * - Clock
     - 40 MHz, duty 49.5% to 50.5%
   * - DAC update
     - every fourth clock (10 MS/s), the codes changing just after a rising edge of clk (0.3 ns after it in the
       benches); the input is sampled as ph1 ends, just after the falling edge, and codes that change near
       that edge fail the THD row at slow_cold
   * - Source impedance
     - 1 kOhm a side
   * - Load
     - 2 pF a side
   * - Full scale
     - 1.6 Vpp differential in, 0.8 Vpp differential out

V1 reaches 0.79 times the input at 2 MHz, so at 1.08 V full scale holds up to about 1.85 MHz before INT1's
output passes its 0.25 V a side. That limit is the architecture's analysis and has not been swept on the
transistors. The sign-off corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C),
with the settling row also at both ends of the temperature range. Settling is judged for three DAC steps:
minus to plus full scale, and mid-scale to either full scale, where each integrator's first integrating
phase after the step starts with its output at its common mode.

Electrical characteristics
--------------------------

The table below gives every row of the sign-off with its limit and the worst figure at each corner from
|run|. Source names the netlist as the sign-off labels it. In every transistor bench of the filter the
ota and cint are simulated from their extracted layout and the other cells from their schematics, which
the sign-off labels schematic. Rows named model come from the real-number model with parameters from block
simulations of the same run. Rows marked stretch are reported without a limit.

|run| is on today's circuit. It ended SIGNOFF FAIL: output_swing misses at fast_hot (0.2554 V against
0.25 V, on INT2's n side, listed as unmet), one of the model bench's 27 runs (slow_cold, mismatch sample 4)
found no operating point for its OTA deck, so model_offset lacks that sample, and one planted fault no
longer applied to the redrawn ota. The plots and the table of images below are older: they were made from
|plotrun|, on the circuit before the clock generator lost its early-complement capacitors, before THD ran
at its converged settings and before the common-mode feedback's driven-plate gates were widened.

.. include:: datasheet_table.rst

The noise figure is an estimate from ``.noise`` in each phase plus kT/C, since ngspice has no periodic
noise analysis.

.. figure:: plots/response.png

   Gain of the transistor filter at 250 kHz, 1 MHz and 9 MHz (response bench) and of the real-number model
   swept from 100 kHz to 10 MHz, at each corner, from |plotrun|.

.. figure:: plots/thd_amplitude.png

   THD at 625 kHz against differential output amplitude at tt, from ``signoff sim
   signoff/dacsmoothingfilter.toml thd --corner tt --at amp=0.1,0.2,0.3,0.35,0.4`` at commit 3161ee1
   (``make datasheet-thd``), whose filter and thd bench are those of commit fb0e6e2. The smallest
   amplitude reads -84.9 dB.

Output at the clock rate
------------------------

The output is a sampled waveform. Within each clock it carries the images of the signal at 40 MHz less
and plus the tone, and a kick at the start of ph1, when the bottom plate of C12 joins the output with
INT1's voltage on it, which decays with INT3's recovery (1.20 to 1.43 ns, the kicktau3 that ``signoff sim signoff/dacsmoothingfilter.toml model --samples 0``
measured at commit 926f0d4, whose netlists are those of |run|, on the extracted ota). A mixer or an anti-alias stage that
follows must tolerate both. The table gives the images of a 1 MHz tone at half scale (0.4 Vpp differential
out) against that tone, which scale with the tone, and the largest kick with a 0.8 Vpp differential 9 MHz
input, all from the response bench of |plotrun| (transistors, the ota and cint extracted).

.. include:: datasheet_images.rst

Calibration
-----------

At the rising edge of en the logic resets, asserts isolate (the input switches open and both input plates
are tied to vcmo) and holds trim code 15 for 60 clocks and code 16 for 32, to let bias, common mode and
the output settle. It then runs a 5-bit successive-approximation search from the MSB, strobing the
comparator in the second half of ph1 after each trial bit has settled. A second search repeats the first
with swap asserted, so the comparator's offset enters both results with opposite signs. The final code is
the average of the two results rounded half up. done rises 40 clocks after the last decision, about
8.5 us after en, and isolate falls with it. en low resets the logic, and the next rising edge calibrates
again.

.. figure:: plots/calibration.png

   Differential output and trim code of one calibration at tt (mismatch sample 1), from |plotrun|.

In |run| the trim reached plus and minus 18.6 to 23.1 mV at the output over the corners (trim_reach,
transistors), an LSB of 1.2 to 1.5 mV, which covers the untrimmed budget of 12 mV plus four comparator sigma. The calibrated offset is
at most about one LSB, because the comparator resolves the output only as finely as the search's last
step. The model bench also runs the cases too long for transistors in CI: forced offsets at the ends of
the budget, the DAC held at either full scale, a running tone, and en pulsed low during the calibration
(rows calibration_forced_offsets to calibration_restart_time).

The row calibration_decisions counts the decisions of the transistor calibration that went against the
comparator's own trip point. After the calibration, en falls, clk is held low, the bench forces the
outputs through 1 Ohm onto a differential ramp from -5 mV to +5 mV (0.2 mV steps within 3 mV of zero)
and clocks the comparator at each step, once with swap low and once with swap held high; the trip point
of each state is the bracket between the highest comparator input decided low and the lowest decided
high. Each of the ten decisions is judged against the trip point of its own swap state, with the held
output reversed for the swapped search. A decision within 0.2 mV of the bracket is counted as close and
not judged; the post step prints the close decisions, both trip points, their difference and the
threshold that the decisions themselves fit best beside the count. In |run| no decision went against its
state's trip point on seeds 1 to 3 at any corner.

Power and area
--------------

Supply power in operation is the power row of the table, held at tt only. With en low and the clock
running, the whole IP with its logic draws 0.0743 uA at tt, 0.0234 uA at slow_cold and 3.86 uA at
fast_hot (powerdown_current, reported, no limit, in the sign-off run of commit 22fa910, which ended SIGNOFF
FAIL on two other rows; see the README), from a transistor transient at every corner, the ota and cint
extracted and the other cells from their schematics: 300 us with the clock held after four start-up clocks, so that
the plates that the open switches leave floating have leaked to rest, then 10 us with the clock running,
averaged over the last 20 clocks. The 20 uA into ibias is not counted, since the bias block's clamp sinks
it to vss.

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - three ota
     - 123,111 um2
     - drawn, 41,037 um2 each, as ``signoff run signoff/dacsmoothingfilter_core.toml`` printed it at commit
       bcfe8b4
   * - four cint (C01, C02 as two, C03)
     - 41,238 um2
     - drawn, 10,310 um2 each, from the same run
   * - eight branches with their switches, and the padding capacitors
     - 27,500 to 69,300 um2
     - estimate, 5,500 um2 of devices at 5.0 to 12.6 times
   * - vref with its decoupling
     - 13,750 to 34,650 um2
     - estimate, 2,750 um2 of devices at 5.0 to 12.6 times
   * - bias, clock generator, comparator, strobe delay, trim DAC, input and swap gates
     - 15,000 to 37,800 um2
     - estimate, 3,000 um2 of devices at 5.0 to 12.6 times
   * - calibration logic
     - 18,385 um2
     - die of the stock flow (3,373 um2 of standard cells without fillers), as the flow printed them in the
       sign-off run of commit 22fa910
   * - total
     - 239,000 to 324,000 um2, 0.24 to 0.32 mm2
     - before top-level wiring

The device areas are summed from the schematics (gate area, junction area, capacitor and resistor area).
The drawn cint takes 5.0 times its capacitor area and the drawn ota 12.6 times its device area (41,037 um2
over 3,267 um2), so the
undrawn parts are given at both ratios: the low end if they draw as densely as the capacitor array, the
high end if they draw as loosely as the OTA with its matched rows and dummies. Neither end is a bound.
