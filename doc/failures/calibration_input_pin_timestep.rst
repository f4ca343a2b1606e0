Time step too small at the input pins
=====================================

In the sign-off run of commit 1981010, mismatch sample 3 of the calibration bench at tt stopped at
2.416 us, at the first trial code, on a time step too small with ngspice naming the node inp. During the
calibration the input gates are open, so each input pin is a node of a few femtofarads of junction behind
the 1 kOhm source resistance, and a stiff one. The same deck, cut at 3 us, stopped at the same time on
this machine, and with 100 fF from each pin to ground passed that point (207 CPU s against 170 s to the
failure). The calibration top now carries 100 fF on each input pin, for the pin's wiring and the DAC's
output node, outside the IP.
