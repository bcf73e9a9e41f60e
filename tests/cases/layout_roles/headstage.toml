# SKY130 headstage built from a changed sizes file, for the generator's per-role lvs test
include = "signoff/headstage_sky130.limits.toml"
name = "layout-role-$role"

[vars]
role = "bias"

[[cell]]
name = "headstage"
layout = "build/layout_roles/$role/headstage.gds"
schematic = "build/layout_roles/$role/headstage.spice"
