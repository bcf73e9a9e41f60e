# No ramp row.
kind = "analog"
kit = "sky130"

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

