* drain current of one sg13_lv_nmos
.param vdd=1.2
Vd d 0 {vdd}
Vg g 0 0.6
Xdut d g 0 0 nmos_probe

.control
op
let drain_ua = -i(vd) * 1e6
print drain_ua
.endc
.end
