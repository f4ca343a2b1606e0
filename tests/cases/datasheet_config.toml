include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "trip"
about = "trip point within a window"
figure = "bench.trip_mv"
min = -6
max = 6
unit = "mV"

[[spec]]
name = "spread"
about = "spread, reported"
figure = "bench.spread_mv"
unit = "mV"
stretch = true

[[spec]]
name = "typical_only"
about = "a row at the typical corner alone"
figure = "bench.power_mw"
max = 6
unit = "mW"
corners = ["tt"]

[[spec]]
name = "unmeasured"
about = "a row whose bench is not built"
figure = "other.value"
max = 1
unit = "dB"

[[spec]]
name = "ratio"
about = "a figure without a unit"
figure = "bench.ratio"
min = 3
