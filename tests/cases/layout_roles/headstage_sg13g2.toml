# SG13G2 headstage built from a changed sizes file, for the generator's per-role lvs test
include = "signoff/headstage_sg13g2.limits.toml"
name = "layout-role-sg13g2-$role"

[vars]
role = "bias"

[[cell]]
name = "headstage"
layout = "build/layout_roles_sg13g2/$role/headstage.gds"
schematic = "build/layout_roles_sg13g2/$role/headstage.spice"
