# A project row with neither min nor max.
include = "spec/base.limits.toml"

[[spec]]
name = "reset_settle"
figure = "settle.reset_settle_us"
unit = "us"
