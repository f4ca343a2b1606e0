Operating point with the filter powered down
============================================

The calibration bench starts with en low, because the logic must see en rise after the clock has started.
With en low every switch is open, so the capacitor plates and virtual grounds have no DC path, and the
operating point failed with NaN on every node. The benches now run with rshunt of 1 TOhm, which gives each
floating node a DC path. Its time constant with the largest capacitor is far longer than any run, so it
does not disturb the transients.
