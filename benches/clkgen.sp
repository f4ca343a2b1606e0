clkgen timing at 49.5 % and 50.5 % input duty

.include $ROOT/benches/clock_load.spice

* supplies, one per copy for its own current
vdd_lo vdd_lo 0 {vdd}
vdd_hi vdd_hi 0 {vdd}
vdd_load vdd_load 0 {vdd}
vmid mid 0 {vdd/2}
vquarter quarter 0 {vdd/4}
ven en_source 0 pwl(0 0 40n 0 40.1n {vdd})
ren en_source en 50

* clocks through 50 ohm with 100 ps edges
vclk_lo clk_lo_source 0 pulse(0 {vdd} 0 100p 100p {0.495*25n-100p} 25n)
vclk_hi clk_hi_source 0 pulse(0 {vdd} 0 100p 100p {0.505*25n-100p} 25n)
rclk_lo clk_lo_source clk_lo 50
rclk_hi clk_hi_source clk_hi 50

xlo clk_lo en ph1_lo ph1b_lo ph1e_lo ph1eb_lo ph2_lo ph2b_lo ph2e_lo ph2eb_lo vdd_lo 0 clkgen
xhi clk_hi en ph1_hi ph1b_hi ph1e_hi ph1eb_hi ph2_hi ph2b_hi ph2e_hi ph2eb_hi vdd_hi 0 clkgen

* the filter's switch gates and clock lines on every output
xload_lo ph1_lo ph1b_lo ph1e_lo ph1eb_lo ph2_lo ph2b_lo ph2e_lo ph2eb_lo mid quarter vdd_load 0 clock_load
xload_hi ph1_hi ph1b_hi ph1e_hi ph1eb_hi ph2_hi ph2b_hi ph2e_hi ph2eb_hi mid quarter vdd_load 0 clock_load

.control
save vdd_lo vdd_lo#branch ph1_lo ph1b_lo ph1e_lo ph1eb_lo ph2_lo ph2b_lo ph2e_lo ph2eb_lo vdd_hi#branch ph1_hi ph1b_hi ph1e_hi ph1eb_hi ph2_hi ph2b_hi ph2e_hi ph2eb_hi
* start from zero with en low, because the operating point of the copies does not converge and
* the transient fallback stops at slow_cold
tran 20p 135n uic

* a failed measure keeps its old value, so each one starts out unset and is counted as missed if it
* stays so. a copy with a missed measure prints -1 for every figure, which fails each of its rows.
let unset = 1e30

* the measured cycle is the one from the clock edge at 100 ns
let supply = unset
meas tran supply avg v(vdd_lo) from=50n to=100n
let supply_missed = supply >= unset
let half = supply/2
let low = supply*0.1
let high = supply*0.9
let start = 99n

foreach duty lo hi
  let missed = supply_missed

  * en low: every phase low, every complement high, leakage only
  let off_high_v = 0
  let off_low_v = supply
  foreach phase ph1 ph1e ph2 ph2e
    let top = unset
    let bottom = unset
    meas tran top max v({$phase}_$duty) from=5n to=38n
    meas tran bottom min v({$phase}b_$duty) from=5n to=38n
    let missed = missed + (top >= unset) + (bottom >= unset)
    let off_high_v = max(off_high_v, top)
    let off_low_v = min(off_low_v, bottom)
  end
  let idle = unset
  let running = unset
  meas tran idle avg i(vdd_{$duty}) from=5n to=38n
  meas tran running avg i(vdd_{$duty}) from=50n to=100n
  let missed = missed + (idle >= unset) + (running >= unset)
  let idd_off_ua = -idle*1e6
  let idd_ua = -running*1e6

  * edges of the measured cycle, each phase with its complement
  foreach phase ph1 ph1e ph2 ph2e
    let r_{$phase} = unset
    let cf_{$phase} = unset
    let f_{$phase} = unset
    let cr_{$phase} = unset
    meas tran r_{$phase} when v({$phase}_$duty)=$&half rise=1 td=$&start
    meas tran cf_{$phase} when v({$phase}b_$duty)=$&half fall=1 td=$&start
    let rise_time = r_{$phase}
    meas tran f_{$phase} when v({$phase}_$duty)=$&half fall=1 td=$&rise_time
    meas tran cr_{$phase} when v({$phase}b_$duty)=$&half rise=1 td=$&rise_time
    let missed = missed + (r_{$phase} >= unset) + (cf_{$phase} >= unset) + (f_{$phase} >= unset) + (cr_{$phase} >= unset)
  end
  foreach phase ph1 ph1e
    let rn_{$phase} = unset
    let cfn_{$phase} = unset
    meas tran rn_{$phase} when v({$phase}_$duty)=$&half rise=2 td=$&start
    meas tran cfn_{$phase} when v({$phase}b_$duty)=$&half fall=2 td=$&start
    let missed = missed + (rn_{$phase} >= unset) + (cfn_{$phase} >= unset)
  end

  * a switch is taken as open from the later of its two gate edges
  let on1 = min(r_ph1, cf_ph1)
  let on1e = min(r_ph1e, cf_ph1e)
  let on2 = min(r_ph2, cf_ph2)
  let on2e = min(r_ph2e, cf_ph2e)
  let next1 = min(rn_ph1, cfn_ph1)
  let next1e = min(rn_ph1e, cfn_ph1e)
  let off1 = max(f_ph1, cr_ph1)
  let off1e = max(f_ph1e, cr_ph1e)
  let off2 = max(f_ph2, cr_ph2)
  let off2e = max(f_ph2e, cr_ph2e)

  let ph1_ns = (f_ph1 - r_ph1)*1e9
  let ph2_ns = (f_ph2 - r_ph2)*1e9
  let gap_1_2 = (on2 - off1)*1e9
  let gap_1_2e = (on2e - off1)*1e9
  let gap_1e_2 = (on2 - off1e)*1e9
  let gap_1e_2e = (on2e - off1e)*1e9
  let gap_2_1 = (next1 - off2)*1e9
  let gap_2_1e = (next1e - off2)*1e9
  let gap_2e_1 = (next1 - off2e)*1e9
  let gap_2e_1e = (next1e - off2e)*1e9
  let lead1 = (f_ph1 - f_ph1e)*1e9
  let lead2 = (f_ph2 - f_ph2e)*1e9
  let rise_lead1 = (r_ph1 - r_ph1e)*1e9
  let rise_lead2 = (r_ph2 - r_ph2e)*1e9
  let skew_ns = 0
  foreach phase ph1 ph1e ph2 ph2e
    let skew_ns = max(skew_ns, abs(r_{$phase} - cf_{$phase})*1e9)
    let skew_ns = max(skew_ns, abs(f_{$phase} - cr_{$phase})*1e9)
  end

  * 10 % to 90 % transitions of all eight outputs
  let edge_ns = 0
  foreach node ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
    let up = unset
    let down = unset
    meas tran up trig v({$node}_$duty) val=$&low rise=1 td=$&start targ v({$node}_$duty) val=$&high rise=1 td=$&start
    meas tran down trig v({$node}_$duty) val=$&high fall=1 td=$&start targ v({$node}_$duty) val=$&low fall=1 td=$&start
    let missed = missed + (up >= unset) + (down >= unset)
    let edge_ns = max(edge_ns, max(up, down)*1e9)
  end

  if missed > 0
    foreach figure ph1_ns ph2_ns gap_1_2 gap_1_2e gap_1e_2 gap_1e_2e gap_2_1 gap_2_1e gap_2e_1 gap_2e_1e lead1 lead2 rise_lead1 rise_lead2 skew_ns edge_ns idd_ua idd_off_ua off_high_v off_low_v
      let {$figure} = -1
    end
  end

  echo "missed_measures = $&missed"
  echo "ph1_ns = $&ph1_ns"
  echo "ph2_ns = $&ph2_ns"
  echo "gap_ns = $&gap_1_2"
  echo "gap_ns = $&gap_1_2e"
  echo "gap_ns = $&gap_1e_2"
  echo "gap_ns = $&gap_1e_2e"
  echo "gap_ns = $&gap_2_1"
  echo "gap_ns = $&gap_2_1e"
  echo "gap_ns = $&gap_2e_1"
  echo "gap_ns = $&gap_2e_1e"
  echo "lead_ns = $&lead1"
  echo "lead_ns = $&lead2"
  echo "rise_lead_ns = $&rise_lead1"
  echo "rise_lead_ns = $&rise_lead2"
  echo "skew_ns = $&skew_ns"
  echo "edge_ns = $&edge_ns"
  echo "idd_ua = $&idd_ua"
  echo "idd_off_ua = $&idd_off_ua"
  echo "off_high_v = $&off_high_v"
  echo "off_low_v = $&off_low_v"
end
.endc
.end
