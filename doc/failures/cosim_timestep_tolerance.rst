Run time with the logic in the simulation
=========================================

ngspice sets trtol to 1 whenever a circuit holds XSPICE devices, so the whole IP with its logic took
10,859 time points for 0.4 us against 5,648 at the default trtol of 7, and 126 s against 87 s. The
configuration sets xtrtol to 7 in the simulator's start-up lines. The logic changes state only at clock
edges, whose breakpoints the analog sources already set.
