two tones through the filter on transistors, for the model's agreement at 9 MHz
* signoff header and netlist
.include $ROOT/netlist/branch.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/benches/harness.spice

* 1 MHz and 9 MHz at 0.15 V a side each, from t = 0, behind 1 kOhm a side; the model's tone
* bench takes the same stimulus
.param vcm={vdd/2} amp=0.15
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n {vdd})
vlowp lowp 0 sin({vcm} {amp} 1meg)
vhighp sinp lowp sin(0 {amp} 9meg)
vlown lown 0 sin({vcm} {-amp} 1meg)
vhighn sinn lown sin(0 {-amp} 9meg)
rsourcep sinp inp 1k
rsourcen sinn inn 1k
xh clk ibias outp outn vdd 0 harness

* trim at code 16, input connected, comparator idle
xf inp inn outp outn clk en ibias vdd 0 0 0 0 0 vdd 0 vdd 0 comp vdd 0 filter

.include $ROOT/benches/filter_tolerance.spice

.control
save v(outp) v(outn)
tran 1n 2u uic
wrdata agreement.txt v(outp)-v(outn)
.endc
.end
