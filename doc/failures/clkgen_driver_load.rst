Clock drivers sized for 200 fF
==============================

The clock generator was first sized for 200 fF on each output. The filter hangs eight tg gates on
each phase, about 0.45 pF on a phase and 0.95 pF on its complement, because the PMOS of every tg
is more than twice its NMOS. With that load the edges reached 0.8 ns at slow_cold, a phase and its
complement crossed 0.25 ns apart, and the smallest gap fell to 0.12 ns. The drivers were raised to
12 um and 24 um for the phases and 24 um and 48 um for the complements, the split pass gate was
made equal to the split inverter, and the testbench now runs a second pair of copies with the
filter's own load beside the copies with 200 fF.
