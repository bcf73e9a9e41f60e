* Operating point for the model tests
.param vcm=0.9 ibias=2.5e-07 swing_low=0.2 swing_high=1.6 trim_code=7 trim_step=0.02
