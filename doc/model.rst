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
charge equations of the coefficient script, and the output offset is vos1 + (vos2 + vos3)/2. Note that
the coefficient script writes the offsets with the opposite sign.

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
   * - settle1, settle2, settle3
     - error left at the end of the integrating phase, as a fraction of the step, against a phase held 100 ns
     - 1
     - model/decks/settling.sp (settle2, settle3)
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
from its held value over that ph1, so that the exponential carries the same area and centroid. settle1
is not measured yet.

Omissions
---------

The model leaves out every nonlinearity (slewing, the switches' signal-dependent resistance and charge
injection), noise, the kicks on V1 and V2, the tracking lag of the input sample, the parasitic
capacitance of the virtual grounds in the finite-gain terms, and the start-up of bias and common mode.
The trim code acts as an offset of INT3 at the nominal weight of one half.

Agreement
---------

Each corner compares the transistor response bench (``signoff sim signoff/dacsmoothingfilter.toml
response``, schematic with the drawn ota and cint, attenuation of the whole waveform at 9 MHz against
250 kHz) with the model at the same corner, fitted the same way from model/tb_tones.sv with one tone of
0.4 V differential. The model took settle2, settle3, tau3, kick3 and kicktau3 from the settling deck at
that corner, the OTA gain from the README's stability row (75.1, 72.8 and 76.3 dB), settle1 as zero and
ideal offsets and trim.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor
     - Model
     - Difference
     - Model, held samples
   * - tt
     - 43.45 dB
     - 43.59 dB
     - +0.14 dB
     - 39.43 dB
   * - slow_cold
     - 43.46 dB
     - 43.41 dB
     - -0.05 dB
     - 39.45 dB
   * - fast_hot
     - 43.58 dB
     - 43.81 dB
     - +0.23 dB
     - 39.43 dB

.. list-table:: Settling deck, model/decks/settling.sp
   :header-rows: 1

   * - Corner
     - settle2
     - settle3
     - tau3
     - kick3
     - kicktau3
     - CPU
   * - tt
     - 3.3e-6
     - 9.3e-5
     - 1.156 ns
     - 0.1516
     - 1.189 ns
     - 55 s
   * - slow_cold
     - 5.7e-4
     - 5.8e-4
     - 1.224 ns
     - 0.1366
     - 1.259 ns
     - 53 s
   * - fast_hot
     - -7.2e-5
     - 1.6e-4
     - 1.154 ns
     - 0.1573
     - 1.209 ns
     - 55 s

With the kick removed the model gives 40.2 dB, the held samples with a one-clock hold, so the kick
carries the 3 to 4 dB between the held and the whole-waveform attenuation.

In-band spectra
---------------

``make model-multitone PARAMS=...`` runs one tone at a time from 100 kHz to 2 MHz and ``make
model-twotone PARAMS=...`` two tones of 0.3 V differential at 1.1 and 1.3 MHz, each writing its figures
to build/model/. With the tt parameters above the gain is -6.024 dB at 100 kHz, -6.078 dB at 1 MHz and
-9.877 dB at 2 MHz, and the third-order products lie at -128 to -130 dBc, which is the fit's floor,
since the model is linear.
