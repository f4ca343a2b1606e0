offset calibration of the whole IP with its logic, with the DAC held at a fixed code
.include $ROOT/netlist/branch.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/netlist/dacsmoothingfilter.spice
.include $ROOT/benches/harness.spice

* the clock runs before en rises, because d_cosim drives its outputs only from the first clock edge
* level is the held DAC code as a share of full scale, 0 for mid code; a parameter named
* dac would clash with the dac subcircuit of the harness
.param vcm={vdd/2} ten=50n level=0
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
vdacp dacp 0 {vcm+0.4*level}
vdacn dacn 0 {vcm-0.4*level}
rsourcep dacp inp 1k
rsourcen dacn inn 1k
xh clk ibias outp outn vdd 0 harness
xip inp inn outp outn clk en ibias done vdd 0 dacsmoothingfilter
cwdone done 0 10f

.include $ROOT/benches/filter_tolerance.spice

.control
save v(outp) v(outn) v(done) v(vdd) v(xip.trim4) v(xip.trim3) v(xip.trim2) v(xip.trim1) v(xip.trim0)
tran 1n 8.4u uic
rusage cputime
let vout = v(outp)-v(outn)
let halfdone = v(done)-v(vdd)/2
meas tran tdone when halfdone=0 rise=1
let done_us = (tdone-50n)*1e6
echo "done_us = $&done_us"

* untrimmed: code 16 held, just before the first decision
meas tran untrimmed avg vout from=1.3u to=1.5u
let untrimmed_mv = abs(untrimmed)*1e3
echo "untrimmed_mv = $&untrimmed_mv"

* calibrated: at done and 0.5 us later
let t1 = tdone
let t2 = tdone+100n
meas tran offset_done avg vout from=$&t1 to=$&t2
let t1 = tdone+500n
let t2 = tdone+600n
meas tran offset_late avg vout from=$&t1 to=$&t2
let offset_mv = abs(offset_done)*1e3
echo "offset_mv = $&offset_mv"
let offset_mv = abs(offset_late)*1e3
echo "offset_mv = $&offset_mv"

* final code
let bits = (v(xip.trim4) gt v(vdd)/2)*16 + (v(xip.trim3) gt v(vdd)/2)*8 + (v(xip.trim2) gt v(vdd)/2)*4
let bits = bits + (v(xip.trim1) gt v(vdd)/2)*2 + (v(xip.trim0) gt v(vdd)/2)
meas tran final_code find bits at=$&t2
echo "final_code = $&final_code"
wrdata calibration.txt vout v(done)
.endc
.end
