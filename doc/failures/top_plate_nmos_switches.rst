NMOS-only top-plate switches and THD
====================================

To cut simulation time, the top-plate switches of every branch (at vcmi and at the virtual ground)
were made NMOS only, 16 um by 0.2 um on the early phases, and the clock generator lost the early-phase
complements. The filter fell from 429 to 381 transistors and a calibration run from about 19 to 15
CPU minutes at tt, and settling, image rejection and the clock rows were still met. THD of the
full-scale 625 kHz tone, not run with that change, fell from -67.1 dB to -60.5 dB at tt
(``signoff sim signoff/dacsmoothingfilter.toml thd --corner tt``, schematic) and to -55.5 dB at
slow_cold.

The NMOS switch carries its whole channel charge, where the transmission gate's two halves largely
cancel. The top plate opens first, while the driven plate still follows the signal through a
transmission gate whose on-resistance runs from 45 Ohm to 560 Ohm over the swing at slow_cold, so the
share of that charge left on the capacitor moves with the signal.

The transmission gates on both top-plate switches and the clock generator with its early-phase
complements were restored. The simulation time was recovered instead by a looser tolerance where the
figures are shown not to move, and by simulating the drawn ota with its fingers merged.
