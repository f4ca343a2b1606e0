Comparator offset from the latch devices
========================================

With minimum-size cross-coupled devices (2 um by 0.13 um), six mismatch seeds at tt gave trip
points spread with a standard deviation of about 2.7 mV, although the input pair alone (24 um by
0.6 um) contributes 1.45 mV. The latch NMOS was enlarged to 4 um by 0.26 um and the latch PMOS to
3 um by 0.2 um, and the same six seeds then gave about 1.8 mV, found in 0.5 mV steps. This is
still above the 1.5 mV (6 mV at 4 sigma) that the offset budget allows the comparator, and the
slowest decision at slow_cold is 1.06 ns against 5 ns, so the pair and latch can grow further.
