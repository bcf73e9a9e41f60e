# limits of the divider used by the evaluation tests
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
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "current"
figure = "supply.current_ma"
max = 1.0
unit = "mA"

[[spec]]
name = "ramp"
figure = "supply.ramp_mv"
min = 0.49479
max = 0.54688
unit = "mV"
