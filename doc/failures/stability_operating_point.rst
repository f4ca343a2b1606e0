Operating point of the stability testbench
==========================================

With the clocks held static, the switched-capacitor nodes of the integrators and of each CMFB have
no DC path, and the DC servos that the testbench adds through inductors close loops with gains of
several thousand. The operating point then failed in every homotopy ngspice tries, and in one case
the measures silently kept the values of the previous phase. The testbench now gives a nodeset
for each OTA output, input and folding node, and it destroys the earlier plots before each run so
that a run that fails leaves nothing behind to measure.
