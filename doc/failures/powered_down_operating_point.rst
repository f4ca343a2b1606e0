Operating point with the filter powered down
============================================

The benches start with en low, and the calibration bench must, because the logic has to see en rise after the
clock has started. With en low every switch is open, so the capacitor plates and virtual grounds have no DC
path, and the operating point failed with NaN on every node. A shunt of 1 TOhm on every node (rshunt) mended
it at tt but not at slow_cold, where the clock generator's own operating point does not converge either. The
transient benches of the whole filter now start from zero on every node with en low (uic), which is the
power-up state, and rshunt stays in place for the frozen-phase benches.
