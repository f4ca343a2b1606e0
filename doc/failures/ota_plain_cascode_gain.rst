OTA gain of the plain folded cascode
====================================

The first OTA was a plain PMOS-input folded cascode with fixed cascode gate biases. Its DC gain was
56 dB at tt, against the 66 dB that every corner needs. In sg13_lv at 0.2 V to 0.4 V across a
device, gm/gds of the NMOS is only 15 to 25 at any length, so the NMOS side of the output stack
reached about 0.3 MOhm and the PMOS side about 0.4 MOhm. Longer devices bought 7 dB and cost
folding-node bandwidth. Both cascodes were made regulated cascodes with their own boost
amplifiers, which lifts the gain to 74 dB to 76 dB at the three corners.
