frequency response: sines at 250 kHz, 1 MHz and 9 MHz, and supply power
.include $ROOT/netlist/branch.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/benches/harness.spice

* half-scale sine behind 1 kOhm a side; each tone runs alone after 1 us of settling, which
* leaves 0.4% of the start transient (slow pole pair at 184 ns)
.param vcm={vdd/2} amp=0.2 ftone=250k
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n {vdd})
vsinp sinp 0 sin({vcm} {amp} {ftone})
vsinn sinn 0 sin({vcm} {-amp} {ftone})
rsourcep sinp inp 1k
rsourcen sinn inn 1k
xh clk ibias outp outn vdd 0 harness

* trim at code 16, input connected, comparator idle
xf inp inn outp outn clk en ibias vdd 0 0 0 0 0 vdd 0 vdd 0 comp vdd 0 filter

.include $ROOT/benches/filter_tolerance.spice

.control
save v(outp) v(outn) v(vdd) i(vdd)

* the 250 kHz tone is fitted over half its period, together with the output offset
tran 1n 3u uic
wrdata response_250k.txt v(outp)-v(outn)
meas tran idd avg i(vdd) from=1u to=3u
meas tran vsupply avg v(vdd) from=1u to=3u
let power_mw = -idd*vsupply*1e3
echo "power_mw = $&power_mw"

alterparam ftone=1meg
reset
tran 1n 2u uic
wrdata response_1m.txt v(outp)-v(outn)

alterparam ftone=9meg
reset
tran 1n 2u uic
wrdata response_9m.txt v(outp)-v(outn)
.endc
.end
