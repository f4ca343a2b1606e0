Gap widened by the skew of the late pair
========================================

With the early phases single-ended, the gap from an early phase falling to the other phase rising
reached 0.73 ns at slow_cold against at most 0.7 ns. A tg is open only once both its gates have
moved, so the gaps that start at a late phase begin at the later of ph1 and ph1b, while those that
start at an early phase now begin at a single edge. The spread of the gaps inside one corner
therefore grew by the skew of the late pair (49 ps at slow_cold). Restoring the weak cross pair
on the late drivers did not help. The fix has three parts:

- the complement leg of each late driver drops its pass gate, and its 3 um predriver brings the
  skew down to 25 ps at slow_cold and 8 ps at fast_hot,
- the NMOS of each early driver is 4 um against a 24 um PMOS, so the early fall slows at the slow
  corner more than at the fast one, which cuts the largest gap at slow_cold by about 60 ps,
- the early-lead resistor went from 15 um to 21 um and the guard resistor from 30.5 um to 36 um, to put
  the early lead at fast_hot and the smallest gap at fast_hot back above 0.2 ns.

With three fixed-seed mismatch samples the gaps then span 0.334 ns to 0.686 ns at slow_cold and
0.210 ns to 0.463 ns at fast_hot, and the leads 0.212 ns to 0.302 ns (`signoff sim
signoff/dacsmoothingfilter.toml clkgen --corner slow_cold --samples 3`, and the same at fast_hot,
schematic).

This clock generator was withdrawn together with the NMOS-only top-plate switches, which cost THD
(see the note on them), and the generator with early-phase complements is used.
