* divider test bench that sets a design variable of its own
.param vdd=1.8 upper_r=5k
.include operating.sp
Vsh_dd sh_top 0 {vdd}
Xsh_dut sh_top sh_mid 0 divider
.control
op
let share = v(sh_mid) / v(sh_top)
let mid_v = v(sh_mid)
print share mid_v
if mid_v > 1.5
  echo "ERROR: the middle node is above 1.5 V"
end
.endc
.end
