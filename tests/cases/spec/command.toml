# Configuration with a bench run by a command, whose row saunter sets apart.
include = ["spec/base.limits.toml"]

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "model"
command = "python3 -m saunter model-bench --kit sky130A"
cell = "headstage"

[[spec]]
name = "model_ramp_error"
figure = "model.ramp_error_pct"
max = 2.0
