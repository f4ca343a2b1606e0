held-code windows of a calibration deck, for the datasheet plot test
meas tran code15_start find bits at=1.39u
meas tran code15_end find bits at=1.59u
meas tran offset15 avg vout from=1.39u to=1.59u
meas tran code16_start find bits at=2190n
meas tran code16_end find bits at=2.39e-6
.end
