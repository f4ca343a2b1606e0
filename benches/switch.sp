switch on-resistance over the signal range

vdd vdd 0 {vdd}
vin a 0 0.5

* each switch is measured between a +1 mV and a -1 mV offset, which cancels its leakage
vup_in up_in a 1m
vdown_in down_in a -1m
vup up a 1m
vdown down a -1m
xin_up a up_in vdd 0 vdd 0 tg_in
xin_down a down_in vdd 0 vdd 0 tg_in
xtg_up a up vdd 0 vdd 0 tg
xtg_down a down vdd 0 vdd 0 tg

.control
dc vin 0.2 1.0 0.01
let ron_in = 2m/(i(vdown_in) - i(vup_in))
let ron_ohm = vecmax(ron_in)
echo "ron_ohm = $&ron_ohm"

dc vin 0.2 0.9 0.01
let ron_gate = 2m/(i(vdown) - i(vup))
let ron_tg_ohm = vecmax(ron_gate)
echo "ron_tg_ohm = $&ron_tg_ohm"
.endc
.end
