# A bench whose command is blank is refused.
include = ["spec/base.limits.toml"]

[[bench]]
name = "model"
command = "  "
