Edge measures reused in the clock testbench
===========================================

The clock testbench reset its 10% to 90% edge measures once, ahead of the loop over the eight outputs of a
copy, and never reset its off-state and supply-current measures. A measure that failed on one output kept the
value of the output before it, so a copy whose output never switched could still print plausible figures. With
10 nF on ph2eb of one copy, so that its edges never complete, that copy printed a 10% to 90% edge of 0.100 ns,
the same as the unloaded copies (ngspice on the nominal tt deck of commit 0e6c29f, schematic).

Every measure now starts from an unset value for each copy and output and counts as missed if it keeps that
value. A copy with a missed measure prints -1 for every figure, which fails each of its rows, and prints the
count as missed_measures. With the same 10 nF on the deck of commit 4a4f764 the loaded copy printed -1 for its
widths, gaps and leads and four missed measures, and the other three copies were unchanged.
