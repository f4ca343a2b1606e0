Output common mode at slow_cold after the top-plate and clock changes
=====================================================================

With tg_top on the top plates and the resized clock generator (commit b3694ea), ``.ci/run`` on a fresh
clone ended SIGNOFF FAIL: the startup row gave 1.3 us at slow_cold against 1 us, and with the row failing
unfaulted the planted CMFB fault could catch nothing. The startup bench had been run at tt only before
the commit (0.73 us), a gap in the checks made for the change.

Cause
-----

The row asks each OTA's output common mode, averaged over a clock, to stay within 20 mV of VDD/2. The
waveforms of the failing run held every output above VDD/2 at the end of the run: at slow_cold INT1
+17 to +18 mV, INT2 +17 to +18 mV and INT3 +21 to +22 mV, at tt +14 to +16 mV. Before the change the
largest was 19.3 mV at slow_cold. The switched-capacitor CMFB leaves its outputs above vcmo by the
charge of its switches, and the sharper phase edges of the resized generator added to it.

Fix
---

vcmo is set 1.1% of VDD below VDD/2 by a shorter divider unit between vcmo and vcmi (33 um of rppd in
place of 36 um); vcmi moves 0.6% of VDD above VDD/4. ``signoff sim signoff/dacsmoothingfilter.toml
startup --corner tt,slow_cold,fast_hot`` then gave final errors of 4.0 to 4.5 mV at tt, 10.9 to 12.2 mV at
slow_cold and 1.8 mV at fast_hot, settling in 0.70, 0.83 and 0.58 us. The headroom rows (input pair
0.531 V, tail 0.251 V at slow_cold), the stability rows at slow_cold and fast_hot (phase margin 73.7 deg
at least, boost loops 70.1 deg at least) and THD at slow_cold (-63.8 dB) were run again and are met. The
CMFB fault, applied to a copy with the fix, gave 1.45 us at tt and is caught.
