# A kit signoff does not know.
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 85
res = "high"
cap = "high"
params = {vddio = 3.3}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.8
temp = 0
res = "low"
cap = "low"

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = 70.0

[[spec]]
name = "ramp"
figure = "ramp.ramp_mv"
min = 0.49479
max = 0.54688
