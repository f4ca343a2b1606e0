Operating point of the clock generator testbench
================================================

The DC operating point of the clock generator did not converge at reltol=1e-4 in any corner tried, and
ngspice falls back to its transient operating point. At slow_cold, with four copies and 3 fF of
wire on the request nodes, that fallback also stopped with a timestep too small, so the run gave no
figures. The testbench now starts the transient from zero with en low (uic), which reaches the
off state in about 1 ns, long before the off state is checked from 5 ns on. The cause inside the
cell was not found, and a deck that holds the whole filter may meet the same failure.
