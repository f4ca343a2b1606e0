THD at 625 kHz for 0.8 Vpp differential output, with the peak swing of every OTA output
.include $ROOT/netlist/branch.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/benches/harness.spice

* full-scale sine behind 1 kOhm a side; 2 us let the 1.65 MHz ringing of the start die below -90 dB
.param vcm={vdd/2} amp=0.4 ftone=625k
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n {vdd})
vsinp sinp 0 sin({vcm} {amp} {ftone})
vsinn sinn 0 sin({vcm} {-amp} {ftone})
rsourcep sinp inp 1k
rsourcen sinn inn 1k
xh clk ibias outp outn vdd 0 harness

* trim at code 16, input connected, comparator idle
xf inp inn outp outn clk en ibias vdd 0 0 0 0 0 vdd 0 vdd 0 comp vdd 0 filter

* the distortion comes from top-plate charges of 1 to 2 fC, so the charge floor sits well below them.
* at slow_cold, reltol 1e-4 with chgtol 1e-15 gave -62.83 dB and with 1e-16 -62.76 dB, against -62.16 dB
* at reltol 1e-3 and the default chgtol of 1e-14; the looser setting moved the figure by 0.67 dB, more
* than a tenth of its 2.2 dB margin (Simulation time, THD at slow_cold)
.options reltol=1e-4 chgtol=1e-15

.control
save v(outp) v(outn) v(xf.v1p) v(xf.v1n) v(xf.v2p) v(xf.v2n) v(xf.vcmo)
tran 1n 3.6u uic
wrdata thd.txt v(outp)-v(outn)

* peak swing of each side about vcmo over the analysed period
meas tran vcmo avg v(xf.vcmo) from=2u to=3.6u
meas tran high1p max v(xf.v1p) from=2u to=3.6u
meas tran low1p min v(xf.v1p) from=2u to=3.6u
meas tran high1n max v(xf.v1n) from=2u to=3.6u
meas tran low1n min v(xf.v1n) from=2u to=3.6u
meas tran high2p max v(xf.v2p) from=2u to=3.6u
meas tran low2p min v(xf.v2p) from=2u to=3.6u
meas tran high2n max v(xf.v2n) from=2u to=3.6u
meas tran low2n min v(xf.v2n) from=2u to=3.6u
meas tran high3p max v(outp) from=2u to=3.6u
meas tran low3p min v(outp) from=2u to=3.6u
meas tran high3n max v(outn) from=2u to=3.6u
meas tran low3n min v(outn) from=2u to=3.6u
let swing_v = max(high1p-vcmo, vcmo-low1p)
echo "swing_v = $&swing_v"
let swing_v = max(high1n-vcmo, vcmo-low1n)
echo "swing_v = $&swing_v"
let swing_v = max(high2p-vcmo, vcmo-low2p)
echo "swing_v = $&swing_v"
let swing_v = max(high2n-vcmo, vcmo-low2n)
echo "swing_v = $&swing_v"
let swing_v = max(high3p-vcmo, vcmo-low3p)
echo "swing_v = $&swing_v"
let swing_v = max(high3n-vcmo, vcmo-low3n)
echo "swing_v = $&swing_v"
.endc
.end
