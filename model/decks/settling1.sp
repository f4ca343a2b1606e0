settling of INT1 for the real-number model
* signoff header and netlist
.include $ROOT/netlist/branch.spice

* INT1 as in the filter, with C21's driven plate on vcmo so that it integrates only the input step. The
* input steps 0.3 ns into a ph1, and the ph2 after it is held for 100 ns.
.param vcm={vdd/2} step=0.3 hold=100n t0=200n tstep={t0+0.3n} h={t0+12.5n}
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ibias 20u
vinp inp 0 pwl(0 {vcm} {tstep} {vcm} {tstep+0.5n} {vcm+step/2})
vinn inn 0 pwl(0 {vcm} {tstep} {vcm} {tstep+0.5n} {vcm-step/2})

vclk0 clk0 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
bclk clksource 0 v = time < h ? v(clk0) : 0
rclk clksource clk 50

xclk clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clkgen
xbias ibias en vbp vbpc vbnc vbn vdd 0 bias
xref en vcmo vcmi vdd 0 vref

xota1 g1p g1n v1p v1n vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp1 trimn1 vdd 0 ota
xc01 g1n g1p v1p v1n 0 cint
xcl1 v1p v1n 0 padding_int1
xc11p inp v1p g1n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 input_branch
xc11n inn v1n g1p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 input_branch
xc21p vcmo vcmo g1n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xc21n vcmo vcmo g1p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch

* estimated wiring and clock lines, as in the filter
cwg1p g1p 0 5f
cwg1n g1n 0 5f
cwv1p v1p 0 20f
cwv1n v1n 0 20f
cwph1 ph1 0 155f
cwph1b ph1b 0 155f
cwph2 ph2 0 155f
cwph2b ph2b 0 155f
cwph1e ph1e 0 110f
cwph1eb ph1eb 0 110f
cwph2e ph2e 0 110f
cwph2eb ph2eb 0 110f

* operating point with the clock stopped in ph2, as in the settling deck of INT2 and INT3
bdc1p g1p 0 i = time > 0 ? 0 : 1e-6 * (v(g1p) - v(vcmi) + (v(v1p) - v(v1n))/2)
bdc1n g1n 0 i = time > 0 ? 0 : 1e-6 * (v(g1n) - v(vcmi) - (v(v1p) - v(v1n))/2)
bcm1 xota1.cmfb 0 i = time > 0 ? 0 : 1e-6 * (v(xota1.cmfb) - v(vbn) - (v(v1p) + v(v1n))/2 + v(vcmo))
.nodeset v(v1p)={vdd/2} v(v1n)={vdd/2} v(g1p)={vdd/4} v(g1n)={vdd/4} v(trimp1)=0.2 v(trimn1)=0.2

.include $ROOT/benches/filter_tolerance.spice
.csparam t0={t0}
.csparam hold={hold}

.control
save v(v1p) v(v1n) v(vcmo) v(ph2) v(ph2e) v(vdd)
let tstop = t0 + 12.5n + hold
tran 0.05n $&tstop 0 0.2n
rusage cputime

let tnormal = t0 - 50n
let tnormale = t0 - 36n
let theld = t0 + 5n
meas tran supply find v(vdd) at=$&tnormal
let v1 = v(v1p) - v(v1n)
let half = supply / 2
let opening = 0.9 * supply

* integration window of a normal ph2, from the 50% rise to the early phase opening
meas tran rise2 when v(ph2)=half rise=1 td=$&tnormal
meas tran open2 when v(ph2e)=opening fall=1 td=$&tnormale
let window2 = open2 - rise2

* held ph2
meas tran start2 when v(ph2)=half rise=1 td=$&theld
let before2 = start2 - 0.3n
let normal2 = start2 + window2
let late2 = tstop - 2n
meas tran v1_start find v1 at=$&before2
meas tran v1_normal find v1 at=$&normal2
meas tran v1_final find v1 at=$&late2
let settle1 = (v1_normal - v1_final) / (v1_start - v1_final)

* the drift of the output common mode over the two clocks before the held phase shows whether the
* start is over; a static offset from the common-mode loop is not counted
let cm = (v(v1p) + v(v1n)) / 2 - v(vcmo)
let quiet2 = start2 - 3n
let earlier2 = quiet2 - 50n
meas tran cm_before find cm at=$&quiet2
meas tran cm_earlier find cm at=$&earlier2
let start_drift_v = abs(cm_before - cm_earlier)

echo "start_drift_v = $&start_drift_v"
echo "settle1 = $&settle1"
wrdata settling1_model.txt v1 v(ph2)
.endc
.end
