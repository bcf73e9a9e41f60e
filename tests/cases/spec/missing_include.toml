# Includes a limits file that does not exist.
include = "spec/absent.limits.toml"
