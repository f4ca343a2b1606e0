untrimmed output offset of the whole IP: the calibration deck up to the end of its two held codes
.include $ROOT/netlist/branch.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/netlist/dacsmoothingfilter.spice
.include $ROOT/benches/harness.spice

* the whole IP as the calibration deck sets it up, so that sample k is the same draw
.include $ROOT/benches/calibration_top.spice

.control
save v(outp) v(outn) v(vdd) v(xip.trim4) v(xip.trim3) v(xip.trim2) v(xip.trim1) v(xip.trim0)
* the run stops before the first strobe at 2.407 us, whose latch needs the calibration deck's step guard
tran 1n 2.4u uic
rusage cputime
let vout = v(outp)-v(outn)
let half = v(vdd)/2
let bits = (v(xip.trim4) gt half)*16 + (v(xip.trim3) gt half)*8 + (v(xip.trim2) gt half)*4
let bits = bits + (v(xip.trim1) gt half)*2 + (v(xip.trim0) gt half)

* the mean of the offsets held at codes 15 and 16, over the same windows as the calibration deck
echo "code start end offset" > untrimmed.txt
meas tran code15_start find bits at=1.39u
meas tran code15_end find bits at=1.59u
meas tran offset15 avg vout from=1.39u to=1.59u
meas tran code16_start find bits at=2.19u
meas tran code16_end find bits at=2.39u
meas tran offset16 avg vout from=2.19u to=2.39u
echo "15 $&code15_start $&code15_end $&offset15" >> untrimmed.txt
echo "16 $&code16_start $&code16_end $&offset16" >> untrimmed.txt
let untrimmed_mv = abs(offset15 + offset16)/2*1e3
echo "untrimmed_mv = $&untrimmed_mv"
.endc
.end
