trim transfer of INT3 for the model, output-referred at every code
* signoff header and netlist

* supplies, enable and the 20 uA bias
vdd vdd 0 {vdd}
ven ensource 0 {vdd}
ren ensource en 50
ibias vdd ibias 20u
xbias ibias en vbp vbpc vbnc vbn vdd 0 bias
xref en vcmo vcmi vdd 0 vref

* ph1 held high, as when the comparator strobes
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}

* OTA3 and the trim DAC, whose code inputs are driven to vdd or vss from 0/1 levels
xota3 x3p x3n outp outn vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp3 trimn3 vdd 0 ota
xtrim code4 code3 code2 code1 code0 vbp trimp3 trimn3 vdd 0 trimdac
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
bcode4 code4 0 v = v(vdd)*v(bit4)
bcode3 code3 0 v = v(vdd)*v(bit3)
bcode2 code2 0 v = v(vdd)*v(bit2)
bcode1 code1 0 v = v(vdd)*v(bit1)
bcode0 code0 0 v = v(vdd)*v(bit0)

* unity feedback of the output difference about vcmi, and cmfb at vbn plus the common-mode
* error, as in the stability bench. v(outp) - v(outn) is then the input-referred offset of OTA3.
bdc3p x3p 0 v = v(vcmi) - (v(outp) - v(outn))/2
bdc3n x3n 0 v = v(vcmi) + (v(outp) - v(outn))/2
bcm3 xota3.cmfb 0 v = v(vbn) + (v(outp) + v(outn))/2 - v(vcmo)
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(trimp3)=0.15 v(trimn3)=0.15

.control
set noaskquit

* every code
* INT3's offset reaches the output at half weight, so each code's output-referred offset is half
* the input-referred offset of OTA3
let offset = vector(32)
let code = 0
while code lt 32
  let rest = code
  let bit = 0
  while bit lt 5
    let level = rest - 2*floor(rest/2)
    alter vbit$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let vod = v(outp) - v(outn)
  set run = $curplot
  setplot const
  let offset[code] = {$run}.vod/2
  destroy $run
  let code = code + 1
end

* relative to zero trim, midway between codes 15 and 16
let zero = (offset[15] + offset[16])/2
let code = 0
while code lt 32
  let trim = offset[code] - zero
  echo "trim$&code = $&trim"
  let code = code + 1
end
.endc
.end
