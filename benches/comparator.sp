comparator trip point, and decisions at VDD/2 for six inputs of alternating sign about it

vdd vdd 0 {vdd}

* differential steps in the reset time, 300 ohm per side
* the first decision at -50 mV only sets out low for the first case. vshiftp and vshiftn move
* both inputs, by the trial difference in the search and by the trip point for the decisions.
.param vcm={vdd/2}
vinp inp_source 0 pwl(0 {vcm-25m} 27n {vcm-25m} 27.1n {vcm+0.1m} 52n {vcm+0.1m} 52.1n {vcm-0.1m}
+ 77n {vcm-0.1m} 77.1n {vcm+1m} 102n {vcm+1m} 102.1n {vcm-1m} 127n {vcm-1m} 127.1n {vcm+25m}
+ 152n {vcm+25m} 152.1n {vcm-25m})
vinn inn_source 0 pwl(0 {vcm+25m} 27n {vcm+25m} 27.1n {vcm-0.1m} 52n {vcm-0.1m} 52.1n {vcm+0.1m}
+ 77n {vcm+0.1m} 77.1n {vcm-1m} 102n {vcm-1m} 102.1n {vcm+1m} 127n {vcm+1m} 127.1n {vcm-25m}
+ 152n {vcm-25m} 152.1n {vcm+25m})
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
save clk out inp inn vdd

* trip point
* each trial starts from the precharged state and reads the first decision, made before the steps
* begin, so no earlier decision is remembered. twelve halvings of 40 mV leave 10 uV. a 50 ps step
* moved the trip point of three mismatch samples by less than 20 uV against 5 ps.
let low_mv = -20
let high_mv = 20
let decided = 0
let trial = 0
while trial lt 12
  let mid_mv = (low_mv + high_mv)/2
  let shift_v = (mid_mv + 50)*0.5e-3
  alter vshiftp dc = $&shift_v
  let shift_v = -shift_v
  alter vshiftn dc = $&shift_v
  tran 50p 23n
  meas tran supply avg v(vdd) from=0 to=5n
  meas tran level find v(out) at=22n
  let const.decided = level gt supply/2
  destroy all
  if decided
    let high_mv = mid_mv
  else
    let low_mv = mid_mv
  end
  let trial = trial + 1
end
let offset_mv = (low_mv + high_mv)/2
echo "offset_mv = $&offset_mv"

* decisions about the trip point
let shift_v = offset_mv*0.5e-3
alter vshiftp dc = $&shift_v
let shift_v = -shift_v
alter vshiftn dc = $&shift_v
tran 5p 187n
meas tran supply avg v(vdd) from=0 to=5n
let half = supply/2
let high = supply*0.9
let low = supply*0.1
let wrong_decisions = 0

* cases in order: +0.2 mV, -0.2 mV, +2 mV, -2 mV, +50 mV, -50 mV
let expected = 0*vector(6)
let expected[0] = 1
let expected[2] = 1
let expected[4] = 1
let case = 0
while case lt 6
  let start = (35 + 25*case)*1n
  let before = start - 0.1n
  let read = start + 12.4n
  meas tran clk_rise when v(clk)=$&half rise=1 td=$&before
  meas tran level_before find v(out) at=$&before
  meas tran level_read find v(out) at=$&read
  let decided = level_read gt half
  let moved = (level_before gt half) ne decided
  let decision_ns = 99
  let want = expected[$&case]
  if decided ne want
    let wrong_decisions = wrong_decisions + 1
  else
    * a crossing exists only when out moved, so the measure below cannot fail
    if moved
      if decided
        meas tran settle when v(out)=$&high rise=1 td=$&clk_rise
      else
        meas tran settle when v(out)=$&low fall=1 td=$&clk_rise
      end
      let decision_ns = (settle - clk_rise)*1e9
    end
  end
  echo "decision_ns = $&decision_ns"
  let case = case + 1
end
echo "wrong_decisions = $&wrong_decisions"
.endc
.end
