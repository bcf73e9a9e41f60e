# Configuration whose own rows hold conditions, a corner list and samples.
include = ["spec/base.limits.toml"]

[[bench]]
name = "leak"
deck = "benches/leak.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "leakage_sweep"
figure = "leak.leakage_pa"
max = 0.5
at = {temp = [-40, 125], vdd = 1.0}

[[spec]]
name = "leakage_room"
figure = "leak.leakage_pa"
max = 0.5
at = {temp = 27}
corners = ["tt"]
reason = "the room-temperature figure of the datasheet"

[[spec]]
name = "gain_sigma"
figure = "ac.dc_gain_db"
max = 1.0
samples = 5
statistic = "sigma"
stretch = true
