start-up: enable with every OTA output held at either rail
.include $ROOT/netlist/branch.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/benches/harness.spice

* enable rises at 20 ns; the outputs start at the rail given by rail (1 for vdd, 0 for vss)
.param vcm={vdd/2} rail=0
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 20n 0 30n {vdd})
vinp dacp 0 {vcm}
vinn dacn 0 {vcm}
rsourcep dacp inp 1k
rsourcen dacn inn 1k
xh clk ibias outp outn vdd 0 harness
xf inp inn outp outn clk en ibias vdd 0 0 0 0 0 vdd 0 vdd 0 comp vdd 0 filter
.ic v(xf.v1p)={rail*vdd} v(xf.v1n)={rail*vdd} v(xf.v2p)={rail*vdd} v(xf.v2n)={rail*vdd}
+ v(outp)={rail*vdd} v(outn)={rail*vdd}

.include $ROOT/benches/filter_tolerance.spice

.control
save v(outp) v(outn) v(xf.v1p) v(xf.v1n) v(xf.v2p) v(xf.v2n) v(vdd) v(clk)
alterparam rail = 1
reset
tran 1n 1.5u uic
wrdata startup_1.txt (v(xf.v1p)+v(xf.v1n))/2 (v(xf.v2p)+v(xf.v2n))/2 (v(outp)+v(outn))/2 v(vdd) v(clk)

alterparam rail = 0
reset
tran 1n 1.5u uic
wrdata startup_0.txt (v(xf.v1p)+v(xf.v1n))/2 (v(xf.v2p)+v(xf.v2n))/2 (v(outp)+v(outn))/2 v(vdd) v(clk)
.endc
.end
