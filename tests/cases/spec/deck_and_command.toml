# A bench with both a deck and a command is refused.
include = ["spec/base.limits.toml"]

[[bench]]
name = "model"
deck = "benches/ac.sp"
command = "python3 -m saunter model-bench --kit sky130A"
