# A project row named as a locked row.
include = "spec/base.limits.toml"

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = 60.0
