comparator trip point for the model, input-referred
* signoff header and netlist

vdd vdd 0 {vdd}

* both inputs sit at the filter's output common mode behind 300 ohm a side, and vshiftp and
* vshiftn set the trial difference
.param vcm={vdd/2}
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
vshiftp inp_shift inp_source 0
vshiftn inn_shift inn_source 0
rinp inp_shift inp 300
rinn inn_shift inn 300
cinp inp 0 50f
cinn inn 0 50f

* strobe through the kit gate that drives it in the filter
vstrobe strobe 0 pulse(0 {vdd} 10n 100p 100p 12.4n 25n)
xgate clk strobe vdd vdd 0 sg13g2_and2_1
cclk clk 0 5f

xdut inp inn clk out vdd 0 comparator
cout out 0 5f

.control
save out vdd

* bisection of the first decision after reset
* no meas here, since the driver would read its printed lines as parameters
* ten halvings of +-12 mv leave 23 uv, which is far below the model's trim step. a trip point
* outside the range would leave a bound untouched, so that case fails instead of printing the bound.
let low_mv = -12
let high_mv = 12
let moved_low = 0
let moved_high = 0
let decided = 0
let trial = 0
while trial lt 10
  let mid_mv = (low_mv + high_mv)/2
  let shift_v = mid_mv*0.5e-3
  alter vshiftp dc = $&shift_v
  let shift_v = -shift_v
  alter vshiftn dc = $&shift_v
  tran 50p 23n
  let last = length(out) - 1
  let const.decided = out[last] gt vdd[0]/2
  destroy all
  if decided
    let high_mv = mid_mv
    let moved_high = 1
  else
    let low_mv = mid_mv
    let moved_low = 1
  end
  let trial = trial + 1
end

if moved_low and moved_high
  let vcmp = (low_mv + high_mv)/2*1e-3
  echo "vcmp = $&vcmp"
else
  echo "comparator trip point outside +-12 mV"
end
.endc
.end
