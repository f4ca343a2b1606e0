Transmission gate at mid-supply at slow_cold
============================================

A transmission gate of 4 um NMOS and 4 um PMOS at the minimum length measured about 11 kOhm at
0.6 V at ss, 1.08 V and -20 C. Both devices are in weak inversion there, because each threshold
rises to about 0.55 V and the body effect adds to it, so their sum exceeds the supply. The length
was raised to 0.2 um, where the halo implant no longer raises the threshold, the NMOS was drawn
with 8 um fingers (its threshold falls with finger width) and the PMOS, which carries the
mid-supply point, was made more than twice the NMOS. The tg reaches 580 Ohm from 0.2 V to 0.9 V and
tg_in 410 Ohm from 0.2 V to 1.0 V, at the cost of about 40 fF on ctl and 90 fF on ctlb for each tg.
