Output kick at the start of ph1
===============================

At the start of ph1 the bottom plate of C12 leaves V1 and joins outp, and its charge kicks the output
for 3 to 4 ns before INT3 recovers. The mixer sees the whole waveform, so the specification's
attenuation at 9 MHz is taken from it, while a sampling stage 10 ns into each clock sees only the held
value. The response bench prints both, and the largest step of the output away from its held value
within the first 10 ns of a clock during the 9 MHz tone (kick_mv, differential, on a 9 MHz output of
about 1.4 mV amplitude).

.. list-table::
   :header-rows: 1

   * - Corner
     - Attenuation at 9 MHz, whole waveform
     - Attenuation at 9 MHz, held samples
     - Flatness, held samples
     - Kick
   * - tt
     - 43.49 dB
     - 39.58 dB
     - 0.003 dB
     - 10.0 mV
   * - slow_cold
     - 43.44 dB
     - 39.63 dB
     - 0.015 dB
     - 8.3 mV
   * - fast_hot
     - 43.60 dB
     - 39.59 dB
     - 0.005 dB
     - 10.0 mV

The figures come from ``signoff run`` at commit 5626f0a (.ci/run on a fresh clone), with the drawn ota
and cint extracted. The held samples agree with the charge equations' 39.4 dB, so the 4 dB between the
two readings is the kick, which the real-number model must carry to meet its agreement row.
