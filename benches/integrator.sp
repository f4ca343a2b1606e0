integrators of the drawn core settling after a full-scale input step
* signoff supplies the extracted ota and cint; the other cells come from their schematics
.include $ROOT/cells/tg_in.spice
.include $ROOT/cells/tg.spice
.include $ROOT/cells/tg_top.spice
.include $ROOT/cells/clkgen.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/vref.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/trimdac.spice
.include $ROOT/netlist/branch.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/benches/harness.spice

* DAC step from minus to plus full scale 0.3 ns after the rising edge at 1 us
.param vcm={vdd/2} amp=0.4
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n {vdd})
vdacp dacp 0 pwl(0 {vcm-amp} 1000.3n {vcm-amp} 1000.8n {vcm+amp})
vdacn dacn 0 pwl(0 {vcm+amp} 1000.3n {vcm+amp} 1000.8n {vcm-amp})
rsourcep dacp inp 1k
rsourcen dacn inn 1k
xh clk ibias outp outn vdd 0 harness

* trim at code 16, input connected, comparator idle
xf inp inn outp outn clk en ibias vdd 0 0 0 0 0 vdd 0 vdd 0 comp vdd 0 filter

* the settling bench's tolerances, for the same circuit
.include $ROOT/benches/filter_tolerance.spice

.control
save v(outp) v(outn) v(xf.v1p) v(xf.v1n) v(xf.v2p) v(xf.v2n)
+ v(xf.ph1) v(xf.ph2) v(xf.ph1e) v(xf.ph2e) v(vdd)
tran 0.1n 1.65u 0.95u uic
rusage cputime
wrdata settling.txt v(xf.v1p)-v(xf.v1n) v(xf.v2p)-v(xf.v2n) v(outp)-v(outn)
+ v(xf.ph1) v(xf.ph2) v(xf.ph1e) v(xf.ph2e) v(vdd)
.endc
.end
