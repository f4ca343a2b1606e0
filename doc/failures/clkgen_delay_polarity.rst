Inverting delay line in the clock generator
===========================================

The first clock generator built each delay line from a driver, an RC section and two inverters,
three inversions in all. The late phase, formed as the OR of a request and its delayed copy, was
then high for all but 0.3 ns of each period, and both phases overlapped. The second output
inverter was removed, so that each line is a driver, the RC section and one sense inverter.
