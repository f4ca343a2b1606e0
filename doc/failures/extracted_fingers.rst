One device a finger in the extracted ota
========================================

Magic writes each gate finger of the drawn ota as a device of its own, 590 transistors in place of
the schematic's 55. With the drawn ota and cint in every whole-filter bench, the image bench took
1704 CPU seconds at tt against 145 on the schematic, and the integrator bench of the drawn core 1399,
which no sign-off budget holds.

``make layout`` now merges the fingers of Magic's extraction (``python/dacsmoothingfilter/fingers.py``):
fingers between the same two nets with the same gate, bulk, model and length become one device with
the summed width, junction areas and perimeters and their count as ng, as the schematic writes them,
and dummies with all four terminals on one net are dropped. Every wiring capacitor is kept. The
configurations name the result as the ota's extracted netlist, which signoff compares with the
schematic and with Magic's capacitance before it is simulated. The integrator bench then took 120
CPU seconds at slow_cold.

With the fingers merged in Magic's terminal order, three devices had drain and source the other way
round from the schematic, and the stability bench found no operating point at tt (gmin and source
stepping both failed), although the models are symmetric. The merge now takes each device's order
from the schematic, and the bench converges (phase margin 75.6 to 82.7 degrees at tt).
