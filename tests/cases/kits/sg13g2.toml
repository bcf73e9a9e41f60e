# One SG13G2 transistor under the locked corners, for comparing model headers with signoff's
include = "signoff/headstage_sg13g2.limits.toml"

[[cell]]
name = "nmos_probe"
schematic = "tests/cases/kits/nmos_probe.spice"
ports = "D G S B"

[spice]
options = "gmin=1e-15"

[[bench]]
name = "drain"
deck = "tests/cases/kits/drain.sp"

# not locked: skewed transistors and a slow HBT, which no locked corner reaches
[[corner]]
name = "sf_hbt"
process = "sf"
vdd = 1.2
temp = 27
hbt = "wcs"
