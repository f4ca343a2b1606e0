Pole of the NMOS boost mirror
=============================

The first common-gate NMOS boost used a PMOS mirror of 1 um length for output resistance. The
mirror node then carried about 200 fF at 10 uA and formed a pole near 120 MHz, at the unity-gain
frequency of the boost loop. The underdamped boost loop put a dip of 15 degrees into the main loop
phase and left 58 degrees of margin. A 0.3 um mirror moves that pole above 1 GHz and the margin
returns to 75 degrees or more. The output resistance lost to the shorter mirror is small, because
the load of the boost output is cascoded.
