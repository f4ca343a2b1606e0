Early phase ahead of its late phase
===================================

When the early phases lost their complements, each early driver kept only its inverter chain and
the early request node lost the pass gate and predriver that had loaded it. The early phases then
rose 87 ps before the late phases at tt, and the gap from a late phase falling to the other early
phase rising fell to 0.18 ns against at least 0.2 ns. Resizing the chain moved the edge by less than
20 ps, because most of the difference lay in the request inverter's own load. A 4 um by 4 um
cap_cmim on each early request node now restores that load, and the early and late phases rise
within 3 ps of each other at tt. The capacitor adds no transistor to the simulation.

This clock generator was withdrawn together with the NMOS-only top-plate switches, which cost THD
(see the note on them), and the generator with early-phase complements is used.
