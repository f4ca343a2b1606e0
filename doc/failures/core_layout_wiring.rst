First drawn core slowed the integrators
=======================================

The first ota layout placed the input pair at the top of the cell, far from the folding devices,
ran every device line 1 um wide and set the trunks of each differential pair side by side. Its
extraction put 155 fF and 210 fF of wiring on the fold nodes (5 fF was estimated), 99 fF and 140 fF
on the outputs, and 16 fF to 18 fF between the two halves of each pair. The cint array at a 9.6 um
pitch added 51 fF between its top plates and 73 fF between its bottom plates. On this layout the
integrator bench (``signoff sim signoff/dacsmoothingfilter_core.toml integrator --corner tt``,
extracted) gave settling of 10.44 ns, 10.57 ns and 8.86 ns for INT1 to INT3, against 9.06 ns,
8.90 ns and 6.03 ns from the schematic
(``signoff sim signoff/dacsmoothingfilter.toml settling --corner tt --schematic``), which left
0.43 ns to the limit at tt.

The input pair was moved between the nmos and pmos rows, with the folding devices next to it and the
boost devices at the well boundary. Signal lines were narrowed to 0.5 um and spread over each
device, and the trunks were ordered as the outp half, the shared nets and the outn half in mirror
order, so the halves see equal neighbours and couple by about 1 fF apart from the input pair's
own gate to drain. The cint pitch went to 10.6 um. The fold nodes then carry 122 fF and
126 fF, the outputs 75 fF and 78 fF, and the integrator bench gives 10.03 ns, 10.36 ns and 8.08 ns at
slow_cold and 10.14 ns, 10.00 ns and 6.90 ns at fast_hot, extracted.
