image rejection: DAC staircase with a 1 MHz full-scale tone, 9 MHz image against the tone
.include $ROOT/netlist/branch.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n {vdd})
xdac inp inn 0 dac amp=0.4
xh clk ibias outp outn vdd 0 harness

* trim at code 16, input connected, comparator idle
xf inp inn outp outn clk en ibias vdd 0 0 0 0 0 vdd 0 vdd 0 comp vdd 0 filter

.include $ROOT/benches/filter_tolerance.spice
* the default chgtol of 1e-14 over the file's 5e-14: at 5e-14 the run at slow_cold stopped on a time
* step too small at 1.151 us once the clock generator lost its early-complement capacitors (sign-off run
* of commit 22fa910), as the calibration did on one seed
.options chgtol=1e-14

.control
save v(outp) v(outn) v(vdd) i(vdd)
tran 1n 2.5u uic
wrdata image.txt v(outp)-v(outn)
.endc
.end
