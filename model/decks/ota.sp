OTA gain and offset of INT1, INT2 and INT3 for the model
* signoff header and netlist
.include $ROOT/netlist/branch.spice

* phase 1 holds ph1 high, phase 2 holds ph2 high
.param phase=2
.param code=16
.param dv1=0 dv2=0 dv3=0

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
vdac dac 0 {vdd/2}
rdacp dac inp 1k
rdacn dac inn 1k
viso isolate 0 0
visob isolateb 0 {vdd}
xisop inp xinp isolateb isolate vdd 0 tg_in
xison inn xinn isolateb isolate vdd 0 tg_in
xtiep xinp vcmo isolate isolateb vdd 0 tg
xtien xinn vcmo isolate isolateb vdd 0 tg

* INT1
xota1 x1p x1n v1p v1n vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp1 trimn1 vdd 0 ota
xc01 g1n g1p v1p v1n 0 cint
xcl1 v1p v1n 0 padding_int1
xc11p xinp v1p g1n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 input_branch
xc11n xinn v1n g1p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 input_branch
xc21p vcmo v2p g1n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xc21n vcmo v2n g1p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch

* INT2
xota2 x2p x2n v2p v2n vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp2 trimn2 vdd 0 ota
xc02a g2n g2p v2p v2n 0 cint
xc02b g2n g2p v2p v2n 0 cint
xcl2 v2p v2n 0 padding_int2
xc12p v1p outp g2n vcmi ph2 ph2b ph2e ph2eb ph1 ph1b ph1e ph1eb vdd 0 branch
xc12n v1n outn g2p vcmi ph2 ph2b ph2e ph2eb ph1 ph1b ph1e ph1eb vdd 0 branch

* INT3 with the trim DAC and the 2 pF loads
xota3 x3p x3n outp outn vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp3 trimn3 vdd 0 ota
xc03 g3n g3p outp outn 0 cint
xc13p v2p outp g3n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xc13n v2n outn g3p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 branch
xtrim code4 code3 code2 code1 code0 vbp trimp3 trimn3 vdd 0 trimdac
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
cloadp outp 0 2p
cloadn outn 0 2p

* estimated wiring, and the swap gates and comparator on the output
cwg1p g1p 0 5f
cwg1n g1n 0 5f
cwg2p g2p 0 5f
cwg2n g2n 0 5f
cwg3p g3p 0 5f
cwg3n g3n 0 5f
cwv1p v1p 0 20f
cwv1n v1n 0 20f
cwv2p v2p 0 20f
cwv2n v2n 0 20f
ccmpp outp 0 30f
ccmpn outn 0 30f

* gate side of each OTA input, with a series source for the gain runs
vinj1p x1p g1p dc 0 ac {dv1/2}
vinj1n x1n g1n dc 0 ac {-dv1/2}
vinj2p x2p g2p dc 0 ac {dv2/2}
vinj2n x2n g2n dc 0 ac {-dv2/2}
vinj3p x3p g3p dc 0 ac {dv3/2}
vinj3n x3n g3n dc 0 ac {-dv3/2}

* operating point
* with the clocks stopped the switched-capacitor nodes have no DC path, so inductors of 1 TH and
* 1 GH give them the values of the running circuit and are open from 1 kHz up. each gate pair gets
* vcmi with unity feedback of the output difference, and each cmfb node gets vbn plus the output
* common-mode error, which is what its switched capacitors hold.
bdc1p d1p 0 v = v(vcmi) - (v(v1p) - v(v1n))/2
bdc1n d1n 0 v = v(vcmi) + (v(v1p) - v(v1n))/2
ldc1p d1p x1p 1e12
ldc1n d1n x1n 1e12
bdc2p d2p 0 v = v(vcmi) - (v(v2p) - v(v2n))/2
bdc2n d2n 0 v = v(vcmi) + (v(v2p) - v(v2n))/2
ldc2p d2p x2p 1e12
ldc2n d2n x2n 1e12
bdc3p d3p 0 v = v(vcmi) - (v(outp) - v(outn))/2
bdc3n d3n 0 v = v(vcmi) + (v(outp) - v(outn))/2
ldc3p d3p x3p 1e12
ldc3n d3n x3n 1e12
bcm1 dcm1 0 v = v(vbn) + (v(v1p) + v(v1n))/2 - v(vcmo)
lcm1 dcm1 xota1.cmfb 1e9
bcm2 dcm2 0 v = v(vbn) + (v(v2p) + v(v2n))/2 - v(vcmo)
lcm2 dcm2 xota2.cmfb 1e9
bcm3 dcm3 0 v = v(vbn) + (v(outp) + v(outn))/2 - v(vcmo)
lcm3 dcm3 xota3.cmfb 1e9

* starting values for the high-gain loops, and 1 Tohm from every node to ground, without which
* the operating point fails at slow_cold in ph2. The node sets help most draws and stop mismatch sample 1
* at slow_cold, which converges without them, so the model bench runs the deck again without its
* .nodeset lines when the operating point fails.
.option rshunt=1e12
.nodeset v(v1p)={vdd/2} v(v1n)={vdd/2} v(x1p)={vdd/4} v(x1n)={vdd/4} v(trimp1)=0.2 v(trimn1)=0.2
.nodeset v(v2p)={vdd/2} v(v2n)={vdd/2} v(x2p)={vdd/4} v(x2n)={vdd/4} v(trimp2)=0.2 v(trimn2)=0.2
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(x3p)={vdd/4} v(x3n)={vdd/4} v(trimp3)=0.2 v(trimn3)=0.2
* each cmfb node near vbn, which it rests on (0.375 V at slow_cold): without this guess mismatch sample 4
* at slow_cold failed with and without the other node sets once the CMFB's driven-plate gates were widened
.nodeset v(xota1.cmfb)=0.38 v(xota2.cmfb)=0.38 v(xota3.cmfb)=0.38

.control
set noaskquit

* offsets
* unity feedback of each output difference at DC leaves v(outp) - v(outn) at the OTA's own
* input-referred offset, the voltage that adds to v(inp) - v(inn). INT1 and INT3 are read in ph2
* and INT2 in ph1, their integrating phases, and INT3 at codes 15 and 16, whose mean is zero trim.
foreach c 15 16
  alterparam code = $c
  reset
  op
  let vos1_$c = v(v1p) - v(v1n)
  let vos3_$c = v(outp) - v(outn)
  set pc$c = $curplot
end
setplot const
let vos1 = ({$pc15}.vos1_15 + {$pc16}.vos1_16)/2
let vos3 = ({$pc15}.vos3_15 + {$pc16}.vos3_16)/2
echo "vos1 = $&vos1"
echo "vos3 = $&vos3"
alterparam code = 16
alterparam phase = 1
reset
op
let vos2 = v(v2p) - v(v2n)
echo "vos2 = $&vos2"
destroy all

* open-loop gains at 1 khz, far below the dominant pole, each OTA with its own load
foreach k 1 2 3
  if $k = 1
    set node = v1
    set ph = 2
  end
  if $k = 2
    set node = v2
    set ph = 1
  end
  if $k = 3
    set node = out
    set ph = 2
  end
  alterparam phase = $ph
  alterparam dv{$k} = 1
  reset
  ac lin 1 1k 1k
  let gain = mag((v({$node}p) - v({$node}n))/(v(x{$k}p) - v(x{$k}n)))
  echo "a$k = $&gain"
  alterparam dv{$k} = 0
  destroy all
end
.endc
.end
