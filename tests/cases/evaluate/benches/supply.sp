* divider test bench: current from the supply
.param vdd=1.8
.include operating.sp
.param su_scale=1
Vsu_dd su_top 0 {vdd * su_scale}
Xsu_dut su_top su_mid 0 divider
.control
foreach scale 1 2
  alterparam su_scale = $scale
  reset
  op
  let current_ma = -i(vsu_dd) * 1e3
  print current_ma
end
.endc
.end
