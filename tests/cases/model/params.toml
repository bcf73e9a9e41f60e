# Parameter file for the model tests, one corner.
kit = "sky130A"
run = "a test case"

[corner.tt]
code = 7
ramp_mv = 0.5
cf_zero = 5.2e-13
cf_lsb = 1.25e-14
gain = 10000
ugbw = 3e6
supply = 3.5e-6
swing_low = 0.2
swing_high = 1.6
