PMOS cascode boost with a differential pair
===========================================

A boost amplifier for the PMOS cascode was first drawn as an NMOS differential pair with a PMOS
mirror, the mirror image of the NMOS-side amplifier. Its output drives the PMOS cascode gate, one
source-gate voltage below the load drain at VDD less 0.2 V, and that node lies at or below the
pair's own source, so the pair has no drain-source voltage left at 1.08 V. The PMOS boost now
senses the load drain with a common-gate PMOS biased from vbpc and returns the current through an
NMOS mirror into a high-impedance node at the cascode gate. Every device of that path keeps more
than 0.2 V at slow_cold.
