input pair headroom at the integrator operating point
.include $ROOT/netlist/branch.spice

* supplies, enable, 20 uA bias and a 40 MHz clock through 50 ohm with 100 ps edges
vdd vdd 0 {vdd}
* separate supplies read the current of each OTA, the trim DAC with INT3's
vdd3 vdd3 0 {vdd}
vdd1 vdd1 0 {vdd}
ven ensource 0 pwl(0 0 10n 0 10.1n {vdd})
ren ensource en 50
ibias vdd ibias 20u
vclk clksource 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk clksource clk 50

xclk clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clkgen
xbias ibias en vbp vbpc vbnc vbn vdd 0 bias
xref en vcmo vcmi vdd 0 vref

* damped integrator as INT3, with the trim DAC at code 16
xota3 g3p g3n o3p o3n vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp3 trimn3 vdd3 0 ota
xc03 g3n g3p o3p o3n 0 cint
xc13p vcmo o3p g3n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xc13n vcmo o3n g3p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xtrim vdd 0 0 0 0 vbp trimp3 trimn3 vdd3 0 trimdac
cl3p o3p 0 2p
cl3n o3n 0 2p

* the same integrator with the trim ports open, as INT1 and INT2
xota1 g1p g1n o1p o1n vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp1 trimn1 vdd1 0 ota
xc01 g1n g1p o1p o1n 0 cint
xc11p vcmo o1p g1n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xc11n vcmo o1n g1p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xcl1 o1p o1n 0 padding_int1

* wiring
cwg3p g3p 0 5f
cwg3n g3n 0 5f
cwg1p g1p 0 5f
cwg1n g1n 0 5f

* held state of the clock generator with en low. without it the operating point failed in gmin and
* source stepping at slow_cold, and converged only through the transient fallback
.nodeset v(ph1)=0 v(ph1e)=0 v(ph2)=0 v(ph2e)=0 v(ph1b)={vdd} v(ph1eb)={vdd} v(ph2b)={vdd} v(ph2eb)={vdd}
.nodeset v(xclk.request1)=0 v(xclk.request2)=0

.control
save v(vdd) v(g3p) v(g3n) v(xota3.tail) v(g1p) v(g1n) v(xota1.tail) v(o3p) v(o3n) v(o1p) v(o1n) v(vcmo) v(vcmi) i(vdd1) i(vdd3)
* from the powered-down operating point. once en rises the virtual-ground common mode settles with a
* time constant of about 0.12 us, so the figures are read from 1.1 us
tran 0.1n 1.2u
let vgs3 = v(xota3.tail) - (v(g3p) + v(g3n))/2
let vgs1 = v(xota1.tail) - (v(g1p) + v(g1n))/2
let tail3 = v(vdd) - v(xota3.tail)
let tail1 = v(vdd) - v(xota1.tail)
meas tran g3 avg vgs3 from=1.1u to=1.2u
meas tran g1 avg vgs1 from=1.1u to=1.2u
meas tran t3 avg tail3 from=1.1u to=1.2u
meas tran t1 avg tail1 from=1.1u to=1.2u
echo "vgs_v = $&g3"
echo "vgs_v = $&g1"
echo "tail_v = $&t3"
echo "tail_v = $&t1"

* supply currents and common modes, for the datasheet
let vcm3 = (v(o3p) + v(o3n))/2 - v(vcmo)
let vcm1 = (v(o1p) + v(o1n))/2 - v(vcmo)
meas tran i1 avg i(vdd1) from=1.1u to=1.2u
meas tran i3 avg i(vdd3) from=1.1u to=1.2u
meas tran dcm3 avg vcm3 from=1.1u to=1.2u
meas tran dcm1 avg vcm1 from=1.1u to=1.2u
meas tran vo avg v(vcmo) from=1.1u to=1.2u
meas tran vi avg v(vcmi) from=1.1u to=1.2u
let ota_ma = -1000*i1
let ota_trim_ma = -1000*i3
let ocm3_mv = 1000*dcm3
let ocm1_mv = 1000*dcm1
let vcmo_error_mv = 1000*(vo - v(vdd)[0]/2)
let vcmi_error_mv = 1000*(vi - v(vdd)[0]/4)
echo "ota_ma = $&ota_ma"
echo "ota_trim_ma = $&ota_trim_ma"
echo "ocm_shift_mv = $&ocm3_mv"
echo "ocm_shift_mv = $&ocm1_mv"
echo "vcmo_error_mv = $&vcmo_error_mv"
echo "vcmi_error_mv = $&vcmi_error_mv"
.endc
.end
