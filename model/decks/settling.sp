settling of INT2 and INT3 and output kick of INT3 for the real-number model
* signoff header and netlist
.include $ROOT/netlist/branch.spice

* INT2 and INT3 as in the filter, with V1 from the bench. C11' is left out, since it only loads V2 in
* ph2, when nothing of INT2 or INT3 is read.
.param vcm={vdd/2} step=0.3 hold=100n t0=200n tstep={t0+0.3n} h1={t0+30n} h2={t0+220n+hold}
.csparam t0={t0}
.csparam hold={hold}
.csparam step={step}
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ibias 20u
vv1p v1p 0 pwl(0 {vcm} {tstep} {vcm} {tstep+0.5n} {vcm+step/2})
vv1n v1n 0 pwl(0 {vcm} {tstep} {vcm} {tstep+0.5n} {vcm-step/2})

* 40 MHz clock with two holds of 100 ns: the first ph1 after V1 steps (INT2 integrates, C12 kicks the
* output) and the fourth ph2 after it (INT3 integrates); each copy of the clock is delayed by the holds
* before it. A time step of at most 0.2 ns moves the parameters by about 1% against 0.05 ns in half
* the CPU time.
vclk0 clk0 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
vclk1 clk1 0 pulse(0 {vdd} {hold} 100p 100p 12.4n 25n)
vclk2 clk2 0 pulse(0 {vdd} {2*hold} 100p 100p 12.4n 25n)
bclk clksource 0 v = time < h1 ? v(clk0) : time < h1+hold ? vdd : time < h2 ? v(clk1) :
+ time < h2+hold ? 0 : v(clk2)
rclk clksource clk 50

xclk clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clkgen
xbias ibias en vbp vbpc vbnc vbn vdd 0 bias
xref en vcmo vcmi vdd 0 vref

* INT2
xota2 g2p g2n v2p v2n vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp2 trimn2 vdd 0 ota
xc02a g2n g2p v2p v2n 0 cint
xc02b g2n g2p v2p v2n 0 cint
xcl2 v2p v2n 0 padding_int2
xc12p v1p outp g2n vcmi ph2 ph2b ph2e ph2eb ph1 ph1b ph1e ph1eb vdd 0 branch
xc12n v1n outn g2p vcmi ph2 ph2b ph2e ph2eb ph1 ph1b ph1e ph1eb vdd 0 branch

* INT3 with the trim at code 16 and the 2 pF loads
xota3 g3p g3n outp outn vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp3 trimn3 vdd 0 ota
xc03 g3n g3p outp outn 0 cint
xc13p v2p outp g3n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xc13n v2n outn g3p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xtrim vdd 0 0 0 0 vbp trimp3 trimn3 vdd 0 trimdac
cloadp outp 0 2p
cloadn outn 0 2p

* estimated wiring and clock lines, as in the filter
cwg2p g2p 0 5f
cwg2n g2n 0 5f
cwg3p g3p 0 5f
cwg3n g3n 0 5f
cwv2p v2p 0 20f
cwv2n v2n 0 20f
cwop outp 0 20f
cwon outn 0 20f
cwph1 ph1 0 155f
cwph1b ph1b 0 155f
cwph2 ph2 0 155f
cwph2b ph2b 0 155f
cwph1e ph1e 0 110f
cwph1eb ph1eb 0 110f
cwph2e ph2e 0 110f
cwph2eb ph2eb 0 110f

* the run starts from the operating point with the clock stopped in ph2. Conductances that exist only
* at time zero give the floating switched-capacitor nodes the values of the running circuit. From a
* zero state at slow_cold, vcmo and the outputs took more than 400 ns to come back.
bdc2p g2p 0 i = time > 0 ? 0 : 1e-6 * (v(g2p) - v(vcmi) + (v(v2p) - v(v2n))/2)
bdc2n g2n 0 i = time > 0 ? 0 : 1e-6 * (v(g2n) - v(vcmi) - (v(v2p) - v(v2n))/2)
bdc3p g3p 0 i = time > 0 ? 0 : 1e-6 * (v(g3p) - v(vcmi) + (v(outp) - v(outn))/2)
bdc3n g3n 0 i = time > 0 ? 0 : 1e-6 * (v(g3n) - v(vcmi) - (v(outp) - v(outn))/2)
bcm2 xota2.cmfb 0 i = time > 0 ? 0 : 1e-6 * (v(xota2.cmfb) - v(vbn) - (v(v2p) + v(v2n))/2 + v(vcmo))
bcm3 xota3.cmfb 0 i = time > 0 ? 0 : 1e-6 * (v(xota3.cmfb) - v(vbn) - (v(outp) + v(outn))/2 + v(vcmo))
.nodeset v(v2p)={vdd/2} v(v2n)={vdd/2} v(g2p)={vdd/4} v(g2n)={vdd/4} v(trimp2)=0.2 v(trimn2)=0.2
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(g3p)={vdd/4} v(g3n)={vdd/4} v(trimp3)=0.2 v(trimn3)=0.2

.include $ROOT/benches/filter_tolerance.spice

.control
save v(outp) v(outn) v(v2p) v(v2n) v(vcmo) v(ph1) v(ph2) v(ph1e) v(ph2e) v(vdd)
let tstop = t0 + 430n
tran 0.05n $&tstop 0 0.2n
rusage cputime

let h1 = t0 + 30n
let h2 = t0 + 220n + hold
let tsupply = t0 - 50n
let tnormal = t0 - 50n
let tnormale = t0 - 49n
let tnormal2e = t0 - 36n
let theld1 = t0 + 20n
let theld2 = t0 + 310n
meas tran supply find v(vdd) at=$&tsupply
let v2 = v(v2p) - v(v2n)
let v3 = v(outp) - v(outn)
let half = supply / 2
let opening = 0.9 * supply

* integration window of a normal clock, ph1 and ph2, from the 50% rise to the early phase opening
meas tran rise1 when v(ph1)=half rise=1 td=$&tnormal
meas tran open1 when v(ph1e)=opening fall=1 td=$&tnormale
meas tran rise2 when v(ph2)=half rise=1 td=$&tnormal
meas tran open2 when v(ph2e)=opening fall=1 td=$&tnormal2e
let window1 = open1 - rise1
let window2 = open2 - rise2

* held ph1: INT2 settles, C12 kicks the output
meas tran start1 when v(ph1)=half rise=1 td=$&theld1
let before1 = start1 - 0.3n
let normal1 = start1 + window1
let late1 = h1 + hold - 2n
meas tran v2_before find v2 at=$&before1
meas tran v2_normal find v2 at=$&normal1
meas tran v2_final find v2 at=$&late1
meas tran v3_before find v3 at=$&before1
meas tran v3_held find v3 at=$&late1
let kick = v3 - v3_held
let kickmoment = (time - start1) * kick
let kickend = start1 + 12.5n
meas tran kick_area integ kick from=$&start1 to=$&kickend
meas tran kick_moment integ kickmoment from=$&start1 to=$&kickend
let settle2 = (v2_normal - v2_final) / (v2_before - v2_final)
let kicktau3 = kick_moment / kick_area
let kick3 = kick_area / (kicktau3 * (step - v3_before))

* held ph2: INT3 integrates
meas tran start2 when v(ph2)=half rise=1 td=$&theld2
let before2 = start2 - 0.3n
let normal2 = start2 + window2
let late2 = h2 + hold - 2n
meas tran v3_start find v3 at=$&before2
meas tran v3_normal find v3 at=$&normal2
meas tran v3_final find v3 at=$&late2
let rest = v3 - v3_final
let restend = start2 + 12.5n
meas tran rest_area integ rest from=$&start2 to=$&restend
let settle3 = (v3_normal - v3_final) / (v3_start - v3_final)
let tau3 = rest_area / (v3_start - v3_final)

* the drift of the common mode of both outputs over the two clocks before the first held phase,
* away from the phase edges, shows whether the start is over
let cm = (v(v2p) + v(v2n) + v(outp) + v(outn)) / 4 - v(vcmo)
let quiet1 = start1 - 3n
let earlier1 = quiet1 - 50n
meas tran cm_before find cm at=$&quiet1
meas tran cm_earlier find cm at=$&earlier1
let start_drift_v = abs(cm_before - cm_earlier)

echo "start_drift_v = $&start_drift_v"
echo "settle2 = $&settle2"
echo "settle3 = $&settle3"
echo "tau3 = $&tau3"
echo "kick3 = $&kick3"
echo "kicktau3 = $&kicktau3"
wrdata settling_model.txt v2 v3 v(ph1) v(ph2)
.endc
.end
