Gap and lead of the clock generator over corners
================================================

With the gap and the early lead set by inverter chains and small MIM capacitors, the gap from an
early phase falling to the other late phase rising was 0.92 ns at tt and 1.58 ns at slow_cold,
against at most 0.7 ns. A gate chain in sg13_lv is about 2.3 times slower at ss, 1.08 V and -20 C
than at ff, 1.32 V and 85 C, while the window of 0.2 ns to 0.7 ns for the gap, with a lead of at
least 0.2 ns inside it, allows a spread of at most 1.75. The delays are now set by rppd resistors
into PMOS gate capacitors, read by sense inverters with a high threshold. The PMOS leaves inversion
before the sense threshold at the slow corner, which cancels part of the slower gates. Both delay
lines start from the request node, so that the path from an early phase falling to the other phase
rising holds one delay line and one gate, and the early inverter is sized so that early and late
phases rise together. The spread is now about 1.55, which leaves about 15 ps of margin at fast_hot and
slow_cold and 6 ps at ff, 1.32 V and -20 C.
