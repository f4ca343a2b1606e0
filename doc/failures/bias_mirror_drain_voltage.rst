Bias mirror error from unmatched drain voltage
==============================================

The NMOS mirror that feeds the PMOS master diode ran at 0.7 V drain-source against 0.3 V on its
diode. NMOS output resistance in this process is low, so the mirror gave 28% more current and the
OTA tail carried 720 uA instead of 600 uA. Every NMOS leg of the bias cell now has a cascode whose
gate is the 20 uA input pin, stacked on the vbn diode, so each leg drain sits at the diode voltage.
