* divider bench
.include shared.sp
.param dv_ratio=2
Vdv_top dv_top 0 {supply}
Rdv_1 dv_top dv_mid 1k
Rdv_2 dv_mid 0 {1k * dv_ratio}
.control
op
let mid_v = v(dv_mid)
print mid_v
.endc
.end
