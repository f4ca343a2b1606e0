offset calibration of the whole IP with its logic, with the DAC held at a fixed code
.include $ROOT/netlist/branch.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/netlist/dacsmoothingfilter.spice
.include $ROOT/benches/harness.spice

.include $ROOT/benches/calibration_top.spice

* time-step guard on the comparator, outside the IP: the latch's node charges lie below chgtol, and
* with nothing else switching the simulator stepped over its regeneration 300 to 400 ps at a time,
* which gear integration damps. A 250 ps sine on 1 pF holds every step to about 37 ps while the
* comparator clock is high, or while the logic holds strobe high and the clock that the strobe delay
* follows is high, and only while the latch is still short of a decision: from the clock edge before
* the comparator clock rises until the latch has decided, wherever the logic's waits place the
* strobe. It reads the IP's nodes and loads none. Each decision's largest step is written beside it
* and judged by the post step. (Gated by the comparator clock alone, the step that crossed its rise
* reached 65 to 255 ps.)
bguard guardsine 0 v = max(max(v(xip.strobe)*v(clk)/v(vdd), v(xip.strobeclk)), 0)/v(vdd)*max(1 - 1.25*abs(v(xip.xf.xcmp.on) - v(xip.xf.xcmp.op))/v(vdd), 0)*sin(2*3.14159265*time/250p)
cguard guardsine 0 1p

* trip point of the comparator in each swap state, the reference that the decisions are judged
* against: en falls at 9.3 us, and from 9.365 us, with the clock low, a switch holds clk low, so that
* nothing switches but the comparator, and switches hold outp and outn through 1 Ohm on a differential
* ramp of -5 mV to +5 mV about vdd/2, in steps of 0.5 mV to -3 mV, 0.2 mV to +3 mV and 0.5 mV to +5 mV,
* one strobe a step, 39 strobes every 10 ns from 9.4 us; the swap gates move the trip point by up to
* 2.4 mV at slow_cold, so the fine steps reach 3 mV. The logic is in reset then, so the swap gates
* pass the output straight. From 9.79 us a switch holds swap high through 20 Ohm against its buffer
* (swapb follows through its inverter), and the same ramp runs again from 9.81 us, seen reversed
* by the comparator through the other pair of swap gates. The powered-down output stage pulls the
* outputs towards vss, and through 1 kOhm the common mode fell to where the comparator's input pair did
* not conduct, so no strobe decided; the source is stiff, and the allowance of the post step covers the
* kick's dependence on it.
.model forceswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.model clockswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vtripgate tripgate 0 pwl(0 0 9.365u 0 9.366u 1)
sholdclk clk 0 tripgate 0 forceswitch
vforcep forcep 0 pwl(0 {vcm-2.5m} 9.4u {vcm-2.5m} 9.44u {vcm-1.5m} 9.74u {vcm+1.5m} 9.78u {vcm+2.5m}
+ 9.785u {vcm+2.5m} 9.795u {vcm-2.5m} 9.81u {vcm-2.5m} 9.85u {vcm-1.5m} 10.15u {vcm+1.5m} 10.19u {vcm+2.5m})
vforcen forcen 0 pwl(0 {vcm+2.5m} 9.4u {vcm+2.5m} 9.44u {vcm+1.5m} 9.74u {vcm-1.5m} 9.78u {vcm-2.5m}
+ 9.785u {vcm-2.5m} 9.795u {vcm+2.5m} 9.81u {vcm+2.5m} 9.85u {vcm+1.5m} 10.15u {vcm-1.5m} 10.19u {vcm-2.5m})
sforcep forcep outp tripgate 0 forceswitch
sforcen forcen outn tripgate 0 forceswitch
vtripclk tripclk 0 pulse(0 {vdd} 9.4u 100p 100p 4.9n 10n)
rtripclk tripclk tripclk_r 50
sforceclk tripclk_r xip.strobeclk tripgate 0 clockswitch
vswapgate swapgate 0 pwl(0 0 9.79u 0 9.791u 1)
vswapforce swapforce 0 {vdd}
rswapforce swapforce swapforce_r 20
sforceswap swapforce_r xip.swap swapgate 0 clockswitch

.control
save v(outp) v(outn) v(done) v(vdd) v(clk) v(xip.trim4) v(xip.trim3) v(xip.trim2) v(xip.trim1) v(xip.trim0)
save v(xip.strobeclk) v(xip.comp) v(xip.swap) v(xip.xf.xcmp.on) v(xip.xf.xcmp.op)
tran 1n 10.205u uic
rusage cputime
let vout = v(outp)-v(outn)
let half = v(vdd)/2
let halfdone = v(done)-v(vdd)/2
let tdone = 1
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
* where the logic reads it, at the next rising clock edge, and the largest time step from the clock
* edge until the latch has regenerated to half the supply
let last = length(time) - 1
let before_last = last - 1
let step = time[1,$&last] - time[0,$&before_last]
let step_end = time[1,$&last]
let latch = abs(v(xip.xf.xcmp.on) - v(xip.xf.xcmp.op))
echo "time swap code comp held step" > decisions.txt
let strobe = 1
while strobe le 10
  let fire = 1
  let held = 1
  let regenerated = 1
  let trial = -1
  let swapped = -1
  let edge = 1
  let decided = -1
  meas tran fire when v(xip.strobeclk)=$&midlevel rise=$&strobe
  meas tran held find vout at=$&fire
  meas tran regenerated when latch=$&midlevel rise=1 td=$&fire
  let largest = vecmax(step*((step_end gt fire) and (step_end le regenerated)))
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

* calibrated: at done and 0.5 us later, both windows ending before en falls at 9.3 us; done later
* than that leaves no window, so the offset is printed as 1 V and fails its row
let t1 = tdone
let t2 = tdone+100n
let offset_done = 1
meas tran offset_done avg vout from=$&t1 to=$&t2
let t1 = tdone+500n
let t2 = tdone+600n
let offset_late = 1
if t2 lt 9.3u
  meas tran offset_late avg vout from=$&t1 to=$&t2
else
  echo "done at $&tdone s leaves no offset window before en falls"
end
let offset_mv = abs(offset_done)*1e3
echo "offset_mv = $&offset_mv"
let offset_mv = abs(offset_late)*1e3
echo "offset_mv = $&offset_mv"

* final code
let final_code = -1
meas tran final_code find bits at=$&t2
echo "final_code = $&final_code"

* trip point: the ramp's input as each of the 78 forced strobes rises, swap then, comp 9 ns later,
* before the next one, and the largest step while the latch regenerates
echo "input swap comp step" > trip.txt
let count = 0
while count lt 78
  let at_fire = 9.4u + count*10n + 50p
  if count ge 39
    let at_fire = 9.81u + (count - 39)*10n + 50p
  end
  let at_read = at_fire + 9n
  let input = 1
  let swap_read = -1
  let comp_read = -1
  let regenerated = 1
  meas tran input find vout at=$&at_fire
  meas tran swap_read find v(xip.swap) at=$&at_fire
  meas tran comp_read find v(xip.comp) at=$&at_read
  meas tran regenerated when latch=$&midlevel rise=1 td=$&at_fire
  let largest = vecmax(step*((step_end gt at_fire) and (step_end le regenerated)))
  let swap_read = swap_read gt midlevel
  let comp_read = comp_read gt midlevel
  echo "$&input $&swap_read $&comp_read $&largest" >> trip.txt
  let count = count + 1
end
wrdata calibration.txt vout v(done)
.endc
.end
