comparator strobe timing against ph1, through the delay line and kit gates of the IP top

.include $ROOT/benches/clock_load.spice

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vquarter quarter 0 {vdd/4}
ven en_source 0 pwl(0 0 15n 0 15.1n {vdd})
ren en_source en 50

* clock through 50 ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk clk_source clk 50

* the logic's strobe, high for the clocks from 25, 75 and 125 ns; it moves 220 ps after the clock
* edge as the d_cosim delay and bridge do in the IP, and reaches the gate through the same kit buffer
vstrobe strobe_logic 0 pwl(0 0 25.22n 0 25.24n {vdd} 50.22n {vdd} 50.24n 0
+ 75.22n 0 75.24n {vdd} 100.22n {vdd} 100.24n 0
+ 125.22n 0 125.24n {vdd} 150.22n {vdd} 150.24n 0)
xbstb strobe strobe_logic vdd 0 sg13g2_buf_1

* clock generator with the filter's switch gates and clock lines, as in the clkgen bench
xclk clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clkgen
xload ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb mid quarter vdd 0 clock_load

* comparator clock as in the IP top
xdelay clk en lateb vdd 0 strobe_delay
xiclk late lateb vdd 0 sg13g2_inv_1
xastb strobeclk strobe late vdd 0 sg13g2_and2_1
cwstb strobeclk 0 10f

* comparator, 20 mV of alternating sign behind 300 ohm a side, changed between the strobes; the
* first strobe only sets the output low, so that each judged decision moves it
.param vcm={vdd/2}
vinp inp_source 0 pwl(0 {vcm-10m} 62n {vcm-10m} 62.1n {vcm+10m} 112n {vcm+10m} 112.1n {vcm-10m})
vinn inn_source 0 pwl(0 {vcm+10m} 62n {vcm+10m} 62.1n {vcm-10m} 112n {vcm-10m} 112.1n {vcm+10m})
rinp inp_source inp 300
rinn inn_source inn 300
cinp inp 0 50f
cinn inn 0 50f
xcmp inp inn strobeclk out vdd 0 comparator
cout out 0 5f

* reltol 1e-3 moves fire_ns and switch_lead_ns by under 0.05 ns at tt against 1e-4, at half the cpu time
.options reltol=1e-3
.control
save clk ph1 ph1e ph1eb strobeclk out vdd
* start from zero with en low, as the clkgen bench does
tran 100p 152n uic

* a failed measure keeps its old value, so each one starts out unset in every cycle. a figure that
* rests on a missed measure prints -1, which fails its row, and a missed decision counts as wrong.
let unset = 1e30
let supply = unset
meas tran supply avg v(vdd) from=20n to=70n
let half = supply/2
let high = supply*0.9
let low = supply*0.1

* strobe cycles from the clock edges at 75 ns and 125 ns
let expected = vector(2)
let expected[0] = 1
let expected[1] = 0
let cycle = 0
while cycle lt 2
  let edge = (75 + 50*cycle)*1n
  let before = edge - 1n
  let after = edge + 1n
  foreach measure ph1_rise fire early_fall early_rise decided next_edge level
    let {$measure} = unset
  end
  let fire_ns = -1
  let switch_lead_ns = -1
  let decided_ns = -1
  let read_margin_ns = -1
  let wrong = 1

  if supply lt unset
    meas tran ph1_rise when v(ph1)=$&half rise=1 td=$&before
    meas tran fire when v(strobeclk)=$&half rise=1 td=$&before
    meas tran next_edge when v(clk)=$&half rise=1 td=$&after
  end
  if (ph1_rise lt unset) and (fire lt unset)
    let fire_ns = (fire - ph1_rise)*1e9
    let from = ph1_rise

    * the early phase starts to open its switches at 90% on the falling phase or 10% on its complement
    meas tran early_fall when v(ph1e)=$&high fall=1 td=$&from
    meas tran early_rise when v(ph1eb)=$&low rise=1 td=$&from
    meas tran decided when v(out)=$&half cross=1 td=$&fire
  end
  if (early_fall lt unset) and (early_rise lt unset)
    let switch_lead_ns = (min(early_fall, early_rise) - fire)*1e9
  end
  if (decided lt unset) and (next_edge lt unset)
    let decided_ns = (decided - fire)*1e9
    let read_margin_ns = (next_edge - decided)*1e9
    meas tran level find v(out) at=$&next_edge
  end
  if level lt unset
    let wrong = (level gt half) ne expected[$&cycle]
  end
  echo "fire_ns = $&fire_ns"
  echo "switch_lead_ns = $&switch_lead_ns"
  echo "decided_ns = $&decided_ns"
  echo "read_margin_ns = $&read_margin_ns"
  echo "wrong_decisions = $&wrong"
  let cycle = cycle + 1
end

* comparator clock edges in each strobe cycle and outside them, once en is high
let last = length(time) - 1
let before_last = last - 1
let rising = (v(strobeclk)[1,$&last] gt half) and (v(strobeclk)[0,$&before_last] le half)
let at = time[1,$&last]
let inside = 0*at
foreach start 25 75 125
  let begin = $start*1n
  let finish = begin + 25n
  let window = (at ge begin) and (at lt finish)
  let inside = inside or window
  let firings = mean(rising and window)*length(at)
  echo "firings = $&firings"
end
let stray_firings = mean(rising and (not inside) and (at ge 15n))*length(at)
echo "stray_firings = $&stray_firings"
.endc
.end
