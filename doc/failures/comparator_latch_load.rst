State-dependent load on the comparator latch
============================================

The first comparator took its set-reset latch straight from the two regenerating nodes through
NAND gates. The gate capacitance of each NAND input depends on the state that the latch holds,
because the series device below it is on or off, so the node on the side of the previous decision
carried about 2 fF more. At tt an input of +2 mV was decided as negative after a negative decision.
Two equal inverters now buffer the regenerating nodes, which are both high when evaluation starts,
and a NOR latch follows them. Every decision from 0.2 mV to 50 mV of either sign is right at all
three corners.
