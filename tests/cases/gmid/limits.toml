# one corner for the gm/ID lookup tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "ramp"
figure = "ramp.ramp_mv"
min = 0.49479
max = 0.54688
unit = "mV"
