# divider for the evaluation tests, on sky130A
include = "tests/cases/evaluate/divider.limits.toml"

[spice]
options = "gmin=1e-15"

[[bench]]
name = "share"
deck = "tests/cases/evaluate/benches/share.sp"

[[bench]]
name = "supply"
deck = "tests/cases/evaluate/benches/supply.sp"

[[spec]]
name = "share_hot"
figure = "share.share"
min = 0.6
at = {temp = [27, 85]}
unit = ""

[[spec]]
name = "share_spread"
figure = "share.mid_v"
samples = 3
statistic = "sigma"
max = 0.1
unit = "V"
