Output swing read on both sides
===============================

The thd bench read the peak swing of the p side of each OTA output only (design review R38). Reading both
sides, at the deck's converged settings (reltol 1e-4, chgtol 1e-15) and with the clock generator without its
early-complement capacitors, the sign-off run of commit 22fa910 gave at fast_hot 0.2477 and 0.2490 V at INT1,
0.2505 and 0.2540 V at INT2 (p and n sides) and 0.2177 and 0.2200 V at the output, against at most 0.25 V. At
tt INT2's n side read 0.2461 V and at slow_cold 0.2409 V. The run of commit fb0e6e2 had read 0.246 V on the p
sides at fast_hot, at reltol 1e-3 with the default chgtol and with the capacitors in place.

Cause
-----

Not traced yet. The n side of INT2 is the larger at every corner, by 3.5 to 3.8 mV over its p side, which
points at a one-sided charge at INT2's output (a top-plate kick or a mismatch of its switches) more than at
the signal swing, which is the same on both sides.

Fix
---

None yet. The row is listed in signoff/pending with its figure; no attempt has been recorded on this circuit.
The earlier attempts on the swing are in Output kick past the swing budget.
