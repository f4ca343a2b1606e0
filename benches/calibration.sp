offset calibration of the whole IP with its logic, with the DAC held at a fixed code
.include $ROOT/netlist/branch.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/netlist/dacsmoothingfilter.spice
.include $ROOT/benches/harness.spice

.include $ROOT/benches/calibration_top.spice

* time-step guard, outside the IP: the comparator's latch charges lie below chgtol, and with nothing
* else switching the simulator stepped over its regeneration 300 to 400 ps at a time, which gear
* integration damps, so the latch stayed balanced until the phases switched at the end of ph1. These
* sources put a breakpoint every 80 ps, and steps of 40 ps or less, from 6.2 to 12.3 ns after the
* clock edge of each strobe cycle that the logic's waits give (codes 15 and 16 for 60 and 32 clocks,
* then 28, 23, 18, 13, and 33 before the swapped search). Each decision's largest step is written
* beside it and judged by the post step.
vtick1 tick1 0 pulse(0 1 2406.2n 80p 80p 1p 161p 38)
vtick2 tick2 tick1 pulse(0 1 3131.2n 80p 80p 1p 161p 38)
vtick3 tick3 tick2 pulse(0 1 3731.2n 80p 80p 1p 161p 38)
vtick4 tick4 tick3 pulse(0 1 4206.2n 80p 80p 1p 161p 38)
vtick5 tick5 tick4 pulse(0 1 4556.2n 80p 80p 1p 161p 38)
vtick6 tick6 tick5 pulse(0 1 5406.2n 80p 80p 1p 161p 38)
vtick7 tick7 tick6 pulse(0 1 6131.2n 80p 80p 1p 161p 38)
vtick8 tick8 tick7 pulse(0 1 6731.2n 80p 80p 1p 161p 38)
vtick9 tick9 tick8 pulse(0 1 7206.2n 80p 80p 1p 161p 38)
vtick10 tick10 tick9 pulse(0 1 7556.2n 80p 80p 1p 161p 38)
rtick tick10 0 1k

.control
save v(outp) v(outn) v(done) v(vdd) v(clk) v(xip.trim4) v(xip.trim3) v(xip.trim2) v(xip.trim1) v(xip.trim0)
save v(xip.strobeclk) v(xip.comp) v(xip.swap)
* the run ends 0.2 us after the last offset window, so that no measure reads the last time points
tran 1n 9.3u uic
rusage cputime
let vout = v(outp)-v(outn)
let half = v(vdd)/2
let halfdone = v(done)-v(vdd)/2
meas tran tdone when halfdone=0 rise=1
let done_us = (tdone-50n)*1e6
echo "done_us = $&done_us"
meas tran supply avg v(vdd) from=0 to=50n
let midlevel = supply/2
let bits = (v(xip.trim4) gt half)*16 + (v(xip.trim3) gt half)*8 + (v(xip.trim2) gt half)*4
let bits = bits + (v(xip.trim1) gt half)*2 + (v(xip.trim0) gt half)

* untrimmed: the mean of the offsets held at codes 15 and 16, the last 8 clocks of each before
* the logic moves on (code 16 at 1.6 us, the first strobe at 2.4 us)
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

* each decision: the held output as the comparator clock rises, the trial code and swap then, comp
* where the logic reads it, at the next rising clock edge, and the largest time step over the first
* 3 ns of the decision
let last = length(time) - 1
let before_last = last - 1
let step = time[1,$&last] - time[0,$&before_last]
let step_end = time[1,$&last]
echo "time swap code comp held step" > decisions.txt
let strobe = 1
while strobe le 10
  meas tran fire when v(xip.strobeclk)=$&midlevel rise=$&strobe
  meas tran held find vout at=$&fire
  let window_end = fire + 3n
  let largest = vecmax(step*((step_end gt fire) and (step_end le window_end)))
  meas tran trial find bits at=$&fire
  meas tran swapped find v(xip.swap) at=$&fire
  meas tran edge when v(clk)=$&midlevel rise=1 td=$&fire
  meas tran decided find v(xip.comp) at=$&edge
  let swapped = swapped gt midlevel
  let decided = decided gt midlevel
  echo "$&fire $&swapped $&trial $&decided $&held $&largest" >> decisions.txt
  echo "decision $&strobe: held $&held V, swap $&swapped, code $&trial, comp $&decided"
  let strobe = strobe + 1
end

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
meas tran final_code find bits at=$&t2
echo "final_code = $&final_code"
wrdata calibration.txt vout v(done)
.endc
.end
