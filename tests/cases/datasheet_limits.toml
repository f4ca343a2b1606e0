# made-up rows for the datasheet table test
[[corner]]
name = "tt"

[[spec]]
name = "leak"
about = "leakage, larger is worse"
figure = "bench.leak_ua"
max = 3
unit = "uA"

[[spec]]
name = "margin"
about = "margin, smaller is worse"
figure = "bench.margin_deg"
min = 45
unit = "deg"
