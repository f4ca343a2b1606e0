loop gain of each OTA in both phases, clocks held static
.include $ROOT/netlist/branch.spice

* phase 1 holds ph1 high, phase 2 holds ph2 high
.param phase=1
.param code=16

* run selects: series voltage, current, common-mode current and held cmfb, for OTA 1 to 3
.param dv1=0 dv2=0 dv3=0 di1=0 di2=0 di3=0 icm1=0 icm2=0 icm3=0 cg1=1e-18 cg2=1e-18 cg3=1e-18

* boost loop select, ten times the OTA plus the loop (1 and 2 nmos, 3 and 4 pmos, outp side
* first), and whether its mirror input is held
.param boost=0 held=0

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

* INT3 with the trim DAC, at code 16 for the loop gains, and the 2 pF loads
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

* loop breaks at the OTA inputs
* g is the network side and x the gate side. vinj injects a series voltage, iinj a current, and
* vprb reads the current into the gates.
vinj1p j1p g1p dc 0 ac {dv1/2}
vinj1n j1n g1n dc 0 ac {-dv1/2}
vprb1p j1p x1p 0
vprb1n j1n x1n 0
iinj1p 0 j1p dc 0 ac {di1/2}
iinj1n 0 j1n dc 0 ac {-di1/2}
vinj2p j2p g2p dc 0 ac {dv2/2}
vinj2n j2n g2n dc 0 ac {-dv2/2}
vprb2p j2p x2p 0
vprb2n j2n x2n 0
iinj2p 0 j2p dc 0 ac {di2/2}
iinj2n 0 j2n dc 0 ac {-di2/2}
vinj3p j3p g3p dc 0 ac {dv3/2}
vinj3n j3n g3n dc 0 ac {-dv3/2}
vprb3p j3p x3p 0
vprb3n j3n x3n 0
iinj3p 0 j3p dc 0 ac {di3/2}
iinj3n 0 j3n dc 0 ac {-di3/2}

* common-mode current into the outputs
icm1p 0 v1p dc 0 ac {icm1}
icm1n 0 v1n dc 0 ac {icm1}
icm2p 0 v2p dc 0 ac {icm2}
icm2n 0 v2n dc 0 ac {icm2}
icm3p 0 outp dc 0 ac {icm3}
icm3n 0 outn dc 0 ac {icm3}

* boost loops
* a current into the node that each boost senses gives its impedance, with the loop working and
* with the boost's mirror input held at AC ground by 1 F. the held run zeroes the mirror output's
* transconductance, so the ratio of the two impedances, less one, is that boost's loop gain.
* the OTA's inputs are held too, because the closed main loop absorbs the fold-node current below
* its own unity gain and turns the boost's return ratio negative there
chin1p x1p 0 {floor(boost/10) == 1 ? 1 : 1e-18}
chin1n x1n 0 {floor(boost/10) == 1 ? 1 : 1e-18}
chin2p x2p 0 {floor(boost/10) == 2 ? 1 : 1e-18}
chin2n x2n 0 {floor(boost/10) == 2 ? 1 : 1e-18}
chin3p x3p 0 {floor(boost/10) == 3 ? 1 : 1e-18}
chin3n x3n 0 {floor(boost/10) == 3 ? 1 : 1e-18}
ibst11 0 trimp1 dc 0 ac {boost == 11 ? 1 : 0}
ibst12 0 trimn1 dc 0 ac {boost == 12 ? 1 : 0}
ibst13 0 xota1.pp dc 0 ac {boost == 13 ? 1 : 0}
ibst14 0 xota1.pn dc 0 ac {boost == 14 ? 1 : 0}
ibst21 0 trimp2 dc 0 ac {boost == 21 ? 1 : 0}
ibst22 0 trimn2 dc 0 ac {boost == 22 ? 1 : 0}
ibst23 0 xota2.pp dc 0 ac {boost == 23 ? 1 : 0}
ibst24 0 xota2.pn dc 0 ac {boost == 24 ? 1 : 0}
ibst31 0 trimp3 dc 0 ac {boost == 31 ? 1 : 0}
ibst32 0 trimn3 dc 0 ac {boost == 32 ? 1 : 0}
ibst33 0 xota3.pp dc 0 ac {boost == 33 ? 1 : 0}
ibst34 0 xota3.pn dc 0 ac {boost == 34 ? 1 : 0}
chld11 xota1.dnp 0 {boost == 11 && held == 1 ? 1 : 1e-18}
chld12 xota1.dnn 0 {boost == 12 && held == 1 ? 1 : 1e-18}
chld13 xota1.dp 0 {boost == 13 && held == 1 ? 1 : 1e-18}
chld14 xota1.dn 0 {boost == 14 && held == 1 ? 1 : 1e-18}
chld21 xota2.dnp 0 {boost == 21 && held == 1 ? 1 : 1e-18}
chld22 xota2.dnn 0 {boost == 22 && held == 1 ? 1 : 1e-18}
chld23 xota2.dp 0 {boost == 23 && held == 1 ? 1 : 1e-18}
chld24 xota2.dn 0 {boost == 24 && held == 1 ? 1 : 1e-18}
chld31 xota3.dnp 0 {boost == 31 && held == 1 ? 1 : 1e-18}
chld32 xota3.dnn 0 {boost == 32 && held == 1 ? 1 : 1e-18}
chld33 xota3.dp 0 {boost == 33 && held == 1 ? 1 : 1e-18}
chld34 xota3.dn 0 {boost == 34 && held == 1 ? 1 : 1e-18}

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
* the operating point fails at slow_cold in ph2
.option rshunt=1e12
.nodeset v(v1p)={vdd/2} v(v1n)={vdd/2} v(x1p)={vdd/4} v(x1n)={vdd/4} v(trimp1)=0.2 v(trimn1)=0.2
.nodeset v(v2p)={vdd/2} v(v2n)={vdd/2} v(x2p)={vdd/4} v(x2n)={vdd/4} v(trimp2)=0.2 v(trimn2)=0.2
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(x3p)={vdd/4} v(x3n)={vdd/4} v(trimp3)=0.2 v(trimn3)=0.2

* cmfb to ground in the open-loop common-mode run
ccg1 xota1.cmfb 0 {cg1}
ccg2 xota2.cmfb 0 {cg2}
ccg3 xota3.cmfb 0 {cg3}

.control
set noaskquit

* trim step of OTA3
* with unity feedback of the output difference at DC, v(outp) - v(outn) equals the input-referred
* offset that the trim DAC adds
foreach c 0 15 16 31
  alterparam code = $c
  reset
  op
  let vod$c = v(outp) - v(outn)
  set pc$c = $curplot
end
let trim_step_mv = 1000*({$pc31}.vod31 - {$pc0}.vod0)/31
let trim_mid_step_mv = 1000*({$pc16}.vod16 - {$pc15}.vod15)
echo "trim_step_mv = $&trim_step_mv"
echo "trim_mid_step_mv = $&trim_mid_step_mv"
alterparam code = 16
foreach ph 1 2
  foreach k 1 2 3
    if $k = 1
      set op = v1
    end
    if $k = 2
      set op = v2
    end
    if $k = 3
      set op = out
    end

    * differential loop, by double injection
    * plots of earlier runs are destroyed first, so that a run that fails leaves nothing to measure
    destroy all
    alterparam phase = $ph
    alterparam dv{$k} = 1
    reset
    ac dec 25 1k 20g
    let vx = v(x{$k}p) - v(x{$k}n)
    let tv = -(v(g{$k}p) - v(g{$k}n))/vx
    let ad = (v({$op}p) - v({$op}n))/vx
    set pv = $curplot
    alterparam dv{$k} = 0
    alterparam di{$k} = 1
    reset
    ac dec 25 1k 20g
    let ti = (i(vinj{$k}p) - i(vinj{$k}n))/(i(vprb{$k}p) - i(vprb{$k}n))
    let tv = {$pv}.tv
    let ad = {$pv}.ad
    * the voltage and current return ratios combine into the loop gain with its loading
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tdeg = 180/pi*cph(t)
    let addb = db(ad)
    * ad is the OTA gain with its real load, flat at 1 kHz, well below the dominant pole
    meas ac dcgain find addb at=1e3
    meas ac fu when tdb=0 fall=1
    meas ac tphase find tdeg at=fu
    meas ac fp when tdeg=-135 fall=1
    let pm = 180 + tphase
    let ratio = fp/fu
    echo "ota $k phase $ph: unity loop gain at $&fu Hz, 135 degrees of lag at $&fp Hz"
    echo "pm_diff_deg = $&pm"
    echo "dc_gain_db = $&dcgain"
    echo "pole_ratio = $&ratio"
    alterparam di{$k} = 0

    * common-mode loop
    * the break would have to lie inside the cell, so the loop gain comes from the common-mode
    * output impedance: zol with cmfb held at AC ground by 1 F, over zcl with the loop working,
    * less one. holding cmfb also grounds the sense capacitors, which adds about 2% of load.
    destroy all
    alterparam icm{$k} = 1
    reset
    ac dec 25 1k 20g
    let zcl = (v({$op}p) + v({$op}n))/2
    set pz = $curplot
    alterparam cg{$k} = 1
    reset
    ac dec 25 1k 20g
    let zol = (v({$op}p) + v({$op}n))/2
    let zcl = {$pz}.zcl
    let tc = zol/zcl - 1
    let tcdb = db(tc)
    let tcdeg = 180/pi*cph(tc)
    meas ac fuc when tcdb=0 fall=1
    meas ac tcphase find tcdeg at=fuc
    let pmc = 180 + tcphase
    echo "ota $k phase $ph: unity common-mode loop gain at $&fuc Hz"
    echo "pm_cm_deg = $&pmc"
    alterparam icm{$k} = 0
    alterparam cg{$k} = 1e-18

    * boost loops
    foreach b 1 2 3 4
      if $b = 1
        set node = trimp{$k}
        set name = "nmos boost, outp"
      end
      if $b = 2
        set node = trimn{$k}
        set name = "nmos boost, outn"
      end
      if $b = 3
        set node = xota{$k}.pp
        set name = "pmos boost, outp"
      end
      if $b = 4
        set node = xota{$k}.pn
        set name = "pmos boost, outn"
      end
      destroy all
      alterparam boost = {$k}{$b}
      alterparam held = 0
      reset
      ac dec 20 1meg 50g
      let zcl = v({$node})
      set pz = $curplot
      alterparam held = 1
      reset
      ac dec 20 1meg 50g
      let zol = v({$node})
      let zcl = {$pz}.zcl
      let tb = zol/zcl - 1
      let tbdb = db(tb)
      let tbdeg = 180/pi*cph(tb)
      meas ac gbdc find tbdb at=1e6
      meas ac fub when tbdb=0 fall=1
      meas ac tbphase find tbdeg at=fub
      let pmb = 180 + tbphase
      echo "ota $k phase $ph, $name: loop gain $&gbdc dB at 1 MHz, unity at $&fub Hz"
      echo "pm_boost_deg = $&pmb"
    end
    alterparam boost = 0
    alterparam held = 0
  end
end
.endc
.end
