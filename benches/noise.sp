output noise estimate: .noise of the filter held in each phase, for the noise sampled at each integrator
.include $ROOT/netlist/branch.spice

* phase 1 holds ph1 high, phase 2 holds ph2 high
.param phase=1

* supplies, enable and the 20 uA bias
vdd vdd 0 {vdd}
ven ensource 0 {vdd}
ren ensource en 50
ibias vdd ibias 20u
xbias ibias en vbp vbpc vbnc vbn vdd 0 bias
xref en vcmo vcmi vdd 0 vref

* static clocks through 50 ohm; early phases follow their phases
vph1 ph1s 0 {phase == 1 ? vdd : 0}
vph1b ph1bs 0 {phase == 1 ? 0 : vdd}
vph2 ph2s 0 {phase == 2 ? vdd : 0}
vph2b ph2bs 0 {phase == 2 ? 0 : vdd}
rph1 ph1s ph1 50
rph1b ph1bs ph1b 50
rph2 ph2s ph2 50
rph2b ph2bs ph2b 50
rph1e ph1s ph1e 50
rph1eb ph1bs ph1eb 50
rph2e ph2s ph2e 50
rph2eb ph2bs ph2eb 50

* DAC at mid-scale behind 1 kohm, input switches closed
vdac dac 0 dc {vdd/2} ac 1
rdacp dac inp 1k
rdacn dac inn 1k
xisop inp xinp vdd 0 vdd 0 tg_in
xison inn xinn vdd 0 vdd 0 tg_in
xtiep xinp vcmo 0 vdd vdd 0 tg
xtien xinn vcmo 0 vdd vdd 0 tg

* the three integrators, with the loads of the filter
xota1 g1p g1n v1p v1n vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp1 trimn1 vdd 0 ota
xc01 g1n g1p v1p v1n 0 cint
xcl1 v1p v1n 0 padding_int1
xc11p xinp v1p g1n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 input_branch
xc11n xinn v1n g1p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 input_branch
xc21p vcmo v2p g1n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xc21n vcmo v2n g1p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xota2 g2p g2n v2p v2n vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp2 trimn2 vdd 0 ota
xc02a g2n g2p v2p v2n 0 cint
xc02b g2n g2p v2p v2n 0 cint
xcl2 v2p v2n 0 padding_int2
xc12p v1p outp g2n vcmi ph2 ph2b ph2e ph2eb ph1 ph1b ph1e ph1eb vdd 0 branch
xc12n v1n outn g2p vcmi ph2 ph2b ph2e ph2eb ph1 ph1b ph1e ph1eb vdd 0 branch
xota3 g3p g3n outp outn vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp3 trimn3 vdd 0 ota
xc03 g3n g3p outp outn 0 cint
xc13p v2p outp g3n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xc13n v2n outn g3p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xtrim vdd 0 0 0 0 vbp trimp3 trimn3 vdd 0 trimdac
cloadp outp 0 2p
cloadn outn 0 2p
ccmpp outp 0 30f
ccmpn outn 0 30f

* operating point
* with the clocks stopped the switched-capacitor nodes have no DC path. inductors of 1 TH give each
* gate pair vcmi with unity feedback of its output difference and each cmfb node vbn plus the
* output common-mode error, the values of the running circuit, and are open above 1 kHz.
bdc1p d1p 0 v = v(vcmi) - (v(v1p) - v(v1n))/2
bdc1n d1n 0 v = v(vcmi) + (v(v1p) - v(v1n))/2
ldc1p d1p g1p 1e12
ldc1n d1n g1n 1e12
bdc2p d2p 0 v = v(vcmi) - (v(v2p) - v(v2n))/2
bdc2n d2n 0 v = v(vcmi) + (v(v2p) - v(v2n))/2
ldc2p d2p g2p 1e12
ldc2n d2n g2n 1e12
bdc3p d3p 0 v = v(vcmi) - (v(outp) - v(outn))/2
bdc3n d3n 0 v = v(vcmi) + (v(outp) - v(outn))/2
ldc3p d3p g3p 1e12
ldc3n d3n g3n 1e12
bcm1 dcm1 0 v = v(vbn) + (v(v1p) + v(v1n))/2 - v(vcmo)
lcm1 dcm1 xota1.cmfb 1e12
bcm2 dcm2 0 v = v(vbn) + (v(v2p) + v(v2n))/2 - v(vcmo)
lcm2 dcm2 xota2.cmfb 1e12
bcm3 dcm3 0 v = v(vbn) + (v(outp) + v(outn))/2 - v(vcmo)
lcm3 dcm3 xota3.cmfb 1e12
.nodeset v(v1p)={vdd/2} v(v1n)={vdd/2} v(g1p)={vdd/4} v(g1n)={vdd/4} v(trimp1)=0.2 v(trimn1)=0.2
.nodeset v(v2p)={vdd/2} v(v2n)={vdd/2} v(g2p)={vdd/4} v(g2n)={vdd/4} v(trimp2)=0.2 v(trimn2)=0.2
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(g3p)={vdd/4} v(g3n)={vdd/4} v(trimp3)=0.2 v(trimn3)=0.2

.control
set noaskquit
set sqrnoise

* variances held at the end of each phase, and the output's own noise below 2 MHz
* 20 GHz lies far above every closed-loop bandwidth, so the wideband totals are the held variances
foreach ph 1 2
  alterparam phase = $ph
  reset
  noise v(v1p,v1n) vdac dec 20 1k 20g
  echo "int1_ph$ph $&onoise_total" >> noise.txt
  noise v(v2p,v2n) vdac dec 20 1k 20g
  echo "int2_ph$ph $&onoise_total" >> noise.txt
  noise v(outp,outn) vdac dec 20 1k 20g
  echo "int3_ph$ph $&onoise_total" >> noise.txt
  noise v(outp,outn) vdac dec 20 1k 2meg
  echo "direct_ph$ph $&onoise_total" >> noise.txt
end
.endc
.end
