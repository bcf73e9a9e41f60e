* headstage operating point and trim, as in designs/headstage/sky130A/sizes.toml [operating]
.param vcm=0.9 ibias=0.25u swing_low=0.2 swing_high=1.6 trim_code=7 trim_step=0.0232
