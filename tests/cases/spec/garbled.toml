# Unterminated table header.
include = "spec/base.limits.toml"

[[spec
name = "reset_settle"
