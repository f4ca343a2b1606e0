Power-down supply current of the whole IP with its logic, en held low and the clock running
.include $ROOT/netlist/branch.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/netlist/dacsmoothingfilter.spice

.param vcm={vdd/2} tsettle=292u
vdd vdd 0 {vdd}
vddip vddip 0 {vdd}
ven en 0 0
vdacp dacp 0 {vcm}
vdacn dacn 0 {vcm}
rsourcep dacp inp 1k
rsourcen dacn inn 1k
cpinp inp 0 100f
cpinn inn 0 100f

* surroundings as in the harness, with the IP on a supply of its own, so that neither the clock
* source nor the 20 uA into ibias, which the bias block's clamp sinks to vss, is counted
ibias vdd ibias 20u
cloadp outp 0 2p
cloadn outn 0 2p
cwdone done 0 10f
xip inp inn outp outn clk en ibias done vddip 0 dacsmoothingfilter

* clock: four cycles at the start, so that the logic drives its reset outputs, then held until
* tsettle, then running for the last 10 us. The plates that the open switches leave floating are
* charged through the junctions as the supply comes up and leak away over hundreds of microseconds,
* too long to follow at the time step that the clock edges force. The current settles within 0.1%
* by 250 us, while the plates of the CMFB sampling capacitors still drift by about 0.5 mV/us, which
* no longer moves it.
vclkstart clksource clkrun pulse(0 {vdd} 0 100p 100p 12.4n 25n 4)
vclkrun clkrun 0 pulse(0 {vdd} {tsettle} 100p 100p 12.4n 25n)
rclk clksource clk 50

.control
save i(vddip)
tran 10n 302u uic
rusage cputime

* the last 20 clocks, and the 20 before them as a settling check
meas tran early avg i(vddip) from=301u to=301.5u
meas tran late avg i(vddip) from=301.5u to=302u
let idd_off_ua = -1e6*late
let idd_change_ua = -1e6*(late - early)
echo "idd_off_ua = $&idd_off_ua"
echo "idd_change_ua = $&idd_change_ua"

* the current held and after the clock starts, for the record
meas tran held avg i(vddip) from=290u to=292u
meas tran run1 avg i(vddip) from=292u to=294u
meas tran run2 avg i(vddip) from=294u to=296u
meas tran run3 avg i(vddip) from=296u to=298u
meas tran run4 avg i(vddip) from=298u to=300u
let held_ua = -1e6*held
let run_ua = -1e6*vector(4)
let run_ua[0] = -1e6*run1
let run_ua[1] = -1e6*run2
let run_ua[2] = -1e6*run3
let run_ua[3] = -1e6*run4
echo "held clock: $&held_ua uA; 2 us windows from its start: $&run_ua uA"
.endc
.end
