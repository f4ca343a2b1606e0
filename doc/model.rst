Real-number model
=================

The real-number model (model/filter_model.sv) is a SystemVerilog module that runs in Icarus with the
calibration logic and no analog solver. It updates the held outputs of the three integrators once a
phase from their charge equations and draws the output V3 as a waveform in steps of 0.1 ns, so that a
sine fitted to it sees the kick and the settling within each clock as the mixer does.

Charge equations
----------------

Voltages are differential. Each branch capacitor takes its charge against a virtual ground that sits at
vos - Vout/A, where A is the open-loop gain and vos the input-referred offset of that integrator's OTA.
With a = C11/C01 = C11'/C01 = C13/C03 = 5/16, b = C12/C02 = 5/32 and g = 1 + 1/A, the value that each
integrating phase settles to is:

.. code-block:: text

   ph2  V1* = (g1 V1 + a (Vin - V2 + 2 vos1)) / (g1 + a + 2a/a1)
   ph1  V2* = (g2 V2 + b (V1 - V3 + vos2)) / (g2 + b/a2)
   ph2  V3* = (g3 V3 + a (V2 + vos3 + 2 trim[code])) / (g3 + a + a/a3)

The held value at the end of the phase is V* + settle (Vold - V*). Vin is the DAC voltage sampled at the
end of ph1, replaced by zero while isolate is high. With infinite gain and no offsets these are the
charge equations of the coefficient script, and the output offset is vos1 + (vos2 + vos3)/2.

Within ph1 the bottom plate of C12 joins the output with V1 on it, while INT3 holds:

.. code-block:: text

   vout(t) = V3 + kick3 (V1 - V3) exp(-t/kicktau3)

Within ph2 INT3 integrates with C13's plate on the output:

.. code-block:: text

   vout(t) = V3new + (V3start - V3new) exp(-t/tau3)

The comparator fires 6 ns into ph1 of a strobe clock and sets comp when the output, negated while swap
is high, lies above vcmp.

Parameters
----------

Parameters are read from the file named by +params, one ``name value`` a line in SI units, and any of
them can be overridden by +NAME=VALUE. An unknown or missing name stops the run.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Unit
     - Deck
   * - a1, a2, a3
     - open-loop DC gain of xota1, xota2, xota3
     - V/V
     - model/decks/ota.sp
   * - vos1, vos2, vos3
     - input-referred differential offset of each OTA
     - V
     - model/decks/ota.sp
   * - trim0 to trim31
     - output offset change at each trim code against the mean of codes 15 and 16
     - V
     - model/decks/trim.sp
   * - vcmp
     - comparator trip point at its differential input
     - V
     - model/decks/comparator.sp
   * - settle1
     - error left at the end of INT1's integrating phase, as a fraction of the step, against a phase held 100 ns
     - 1
     - model/decks/settling1.sp
   * - settle2, settle3
     - the same for INT2 and INT3
     - 1
     - model/decks/settling.sp
   * - tau3
     - area of the output's approach to its ph2 value over the step
     - s
     - model/decks/settling.sp
   * - kick3
     - kick of the output at the start of ph1 as a fraction of V1 - V3
     - 1
     - model/decks/settling.sp
   * - kicktau3
     - centroid time of that kick
     - s
     - model/decks/settling.sp

The settling deck contains INT2 and INT3 as in the filter (ota, cint, padding, the C12 and C13 branches,
the trim DAC at code 16 and the 2 pF loads), with the clock generator, bias and references, and V1 from
a bench source that steps by 0.3 V. It holds the first ph1 after the step and the fourth ph2 after it
for 100 ns each. kick3 and kicktau3 are taken from the area and first moment of the output's deviation
from its held value over that ph1, so that the exponential carries the same area and centroid. INT1 has
a deck of its own with its two branches, C21's driven plate on vcmo and a 0.3 V input step, and holds the
ph2 after the step.

Both settling decks start from the operating point with the clock stopped in ph2. The virtual grounds
and the common-mode feedback nodes float there, so each gets a conductance to the value it holds in the
running circuit that exists only at time zero. A first version with INT1 in the same deck started from
a zero state. At slow_cold the third OTA's load held vcmo and the output common mode away from their
values for more than 400 ns, and the deck read settle2 = 0.24 and an attenuation 13.9 dB above the
transistor run. Each deck now prints the drift of its output common mode over the two clocks before the
measured phase, and the bench fails when it exceeds 5 mV. With the outputs started at the supply the
settling deck printed a drift of 144 mV at slow_cold and failed. A first limit of 1 mV stopped mismatch
samples 6 and 7 at slow_cold in the sign-off run of commit 1981010 (1.17 and 1.04 mV). That drift is the
references settling to their switched loads over microseconds. It stayed at 1.01 mV with the step moved
from 200 ns to 300 ns, where settle2 and settle3 of those samples (1.5e-3 to 1.6e-3 and 7.0e-4) lay
near the nominal run's (1.8e-3 and 6.1e-4).

The OTA deck's operating point, with node sets on the outputs, gates and trim nodes, failed to NaN in
mismatch sample 1 at slow_cold in the same run. Node sets on vcmo and vcmi as well mended that sample and
stopped sample 3 at tt. Over the 51 draws of two runs (the model bench at every corner and seed, and the
trim fault's copy) the deck with its node sets failed only in slow_cold sample 1, and without them in
slow_cold samples 5, 7 and 8 and in tt nominal, but never both. The bench therefore runs the OTA deck a
second time without its .nodeset lines when its operating point fails, and says so on its error output.

Once the common-mode feedback's driven-plate gates were widened, mismatch sample 4 at slow_cold found no
operating point with or without those node sets (sign-off run of commit 53cfe3a), so model_offset lacked
that sample. A node set on each cmfb node at 0.38 V, near the vbn that it rests on, mended it:
``signoff sim signoff/dacsmoothingfilter.toml model --samples 8`` then gave all 27 runs a value with no
second operating point (model offsets of 0.07 to 0.86 mV, 0.389 mV in that sample).

The model bench
---------------

``python3 python/model_bench.py`` is the command bench named model. In each run signoff gives it the
corner's header and the cells' netlist (the ota extracted, the other cells from their schematics), and it
simulates every deck of model/decks/ through them, writes the parameters to model_params.txt in its run
folder and runs the calibration of model/tb_calibration.sv with rtl/cal_ctrl.sv in Icarus. It prints
offset_mv, the output offset read with the input at zero 4 us after done, and untrimmed_mv, the mean
output at codes 15 and 16 before the first decision. A seeded run draws the mismatch of the block decks
only. It is a statistically equivalent draw to the whole IP's sample of the same seed, not the same draw,
so the model's seed 3 and the calibration bench's seed 3 are different circuits.

The nominal run of each corner adds the agreement run and the calibration cases. The agreement run
simulates benches/agreement.sp, the filter on transistors with 1 MHz and 9 MHz together at 0.15 V a side
each for 2 us, and model/tb_tones.sv with the same stimulus. Each fits both tones over the last
microsecond and takes the difference of their gains as the attenuation at 9 MHz.
The calibration cases are the rows calibration_forced_offsets (INT1's offset at plus and minus 12 mV and
the comparator's at plus and minus 6 mV), calibration_dac_full_scale, calibration_running_tone,
calibration_restart and calibration_restart_time (design review R1 and R2).

.. list-table:: ``signoff sim signoff/dacsmoothingfilter.toml model --samples 2`` at commit 76c98fe
   :header-rows: 1

   * - Corner
     - Model offset, nominal and seeds 1 and 2
     - Attenuation, model
     - Attenuation, transistors
     - Difference
     - Forced offsets
   * - tt
     - 0.657, 0.606, 0.410 mV
     - 43.48 dB
     - 43.36 dB
     - 0.121 dB
     - 0.557 to 0.778 mV
   * - slow_cold
     - 0.592, 0.242, 0.432 mV
     - 43.40 dB
     - 43.23 dB
     - 0.172 dB
     - 0.517 to 0.690 mV
   * - fast_hot
     - 0.729, 1.001, 0.466 mV
     - 43.60 dB
     - 43.48 dB
     - 0.113 dB
     - 0.463 to 1.015 mV

That run predates the balanced top-plate gates. The sign-off run of commit fb0e6e2 gave a model offset of
at most 1.04, 0.61 and 1.38 mV over the nominal run and seeds 1 to 8 at tt, slow_cold and fast_hot, and
attenuation differences of 0.098, 0.174 and 0.101 dB (the datasheet's table).

The nominal circuit has no offset (untrimmed 0.008 mV), so it ends half an LSB away, at 0.59 to
0.73 mV. Every DAC, tone and restart case ended at the nominal run's own code and offset, since the input
is isolated during the search. The second calibration after the en pulse took 8.51 us.

The parameters below are from ``signoff sim signoff/dacsmoothingfilter.toml model --samples 0`` at commit
926f0d4, whose common-mode feedback has the wider gates on its sense units' driven plates (Settling from
mid-scale). That run gave model offsets of 0.657, 0.592 and 0.729 mV, forced offsets of 0.463 to 1.015 mV
and attenuation differences of 0.126, 0.126 and 0.138 dB at tt, slow_cold and fast_hot. Against the run
of commit 76c98fe, settle1, settle2 and settle3 fell at slow_cold from 1.0e-3, 1.8e-3 and 6.1e-4 to the
figures below, since the units no longer charge through their gates for most of the phase.

.. list-table:: Parameters of the nominal runs at commit 926f0d4
   :header-rows: 1

   * - Corner
     - a1, a2, a3
     - settle1
     - settle2
     - settle3
     - tau3
     - kick3
     - kicktau3
     - trim31
   * - tt
     - 6136, 6147, 5666
     - 4.2e-7
     - 3.1e-5
     - 1.9e-5
     - 1.418 ns
     - 0.1463
     - 1.203 ns
     - 20.69 mV
   * - slow_cold
     - 4672, 4673, 4347
     - 5.3e-6
     - 1.5e-4
     - -8.9e-6
     - 1.384 ns
     - 0.1199
     - 1.431 ns
     - 18.63 mV
   * - fast_hot
     - 7060, 7149, 6535
     - 1.3e-6
     - 2.9e-5
     - 4.7e-5
     - 1.462 ns
     - 0.1528
     - 1.199 ns
     - 22.99 mV

A seeded run took 55 to 85 CPU seconds with several runs sharing the machine: settling 30 to 40 s,
settling1 11 to 16 s, ota 5 to 17 s, trim 5 to 10 s and comparator 2 to 5 s. The nominal run adds the
transistor agreement run of about 122 s. With kick3 set to zero the tt parameters give 40.15 dB, close
to the held samples with a one-clock hold, so the kick carries the 3 to 4 dB between the held and the
whole-waveform attenuation.

Planted fault
-------------

tests/faults/trim_mirror_ratio.patch draws the MSB current source of the trim DAC with 32 unit fingers
instead of 16. Codes 15 and 16 then lie 17 LSB apart, where the untrimmed offsets sit, and model_offset
must fail.

Omissions
---------

The model leaves out every nonlinearity (slewing, the switches' signal-dependent resistance and charge
injection), noise, the kicks on V1 and V2, the tracking lag of the input sample, the parasitic
capacitance of the virtual grounds in the finite-gain terms, and the start-up of bias and common mode.
The trim code acts as an offset of INT3 at the nominal weight of one half.

In-band spectra
---------------

``make model-multitone PARAMS=...`` runs twenty tones at multiples of 100 kHz up to 2 MHz, 0.12 V
differential each with Schroeder phases, and ``make model-twotone PARAMS=...`` two tones of 0.3 V
differential at 1.1 and 1.3 MHz. Each writes its figures to build/model/. With the tt parameters of the
run above (build/runs/model_s2/spec/model/tt/model_params.txt) the multitone gave -6.024 dB at 100 kHz,
-6.078 dB at 1 MHz and -9.876 dB at 2 MHz, and the bins halfway between the tones lay at -134 dB against
one tone. The two-tone run gave third-order products at -130 and -128 dBc. Both floors are the fit's,
since the model is linear. Neither result is a failure.
