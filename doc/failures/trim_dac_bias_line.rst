Trim DAC on the wrong bias line
===============================

The first filter netlist fed the trim DAC from vbn. Its current sources are PMOS copies of the OTA's load
bias, so vbn turned them fully on and drove INT3's folding nodes far off their operating point. The trim DAC
now takes vbp, the gate line of the PMOS loads that it copies.
