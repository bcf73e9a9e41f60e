* headstage leak bench: summing-node leakage with the reset open
.param vdd=1.8
.include trim_code.sp

Vlk_dd lk_vdd 0 {vdd}
Vlk_ss lk_vss 0 0
Vlk_cm lk_vcm 0 {vcm}
Vlk_rst lk_rst 0 0
Vlk_rstb lk_rstb 0 {vdd}
Ilk_bias lk_ibias 0 {ibias}
Clk_el lk_in 0 2p
Clk_load lk_out 0 1p

* OUT's operating point starts at VCM, against a false one at low supply (op.sp says why)
.nodeset v(lk_out)={vcm}

* DC path across C_F, cut once IN is held
Llk_dc lk_out lk_dcm 1G
Rlk_dc lk_dcm lk_in 1m

* holding source, first cut off to find the operating point of IN, then joined
Vlk_hold lk_src 0 {vcm}
Rlk_hold lk_src lk_in 1e18

Xlk_trim lk_trim3 lk_trim2 lk_trim1 lk_trim0 trim_drive code={trim_code} high={vdd}
Xlk_dut lk_vdd lk_vss lk_in lk_vcm lk_out lk_out lk_rst lk_rstb lk_ibias lk_trim3 lk_trim2 lk_trim1 lk_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"

foreach code 0 15
  alterparam trim_code = $code
  reset
  op
  let lk_trim_code = (8 * v(lk_trim3) + 4 * v(lk_trim2) + 2 * v(lk_trim1) + v(lk_trim0)) / v(lk_vdd)
  print lk_trim_code
  let lk_vin = v(lk_in)
  set lk_plot = $curplot
  alter vlk_hold dc = lk_vin
  alter rlk_hold = 1
  alter rlk_dc = 1e18
  op
  let lk_shift_uv = abs(v(lk_in) - {$lk_plot}.lk_vin) * 1e6
  let lk_out_v = v(lk_out)
  let leakage_pa = abs(i(vlk_hold)) * 1e12
  print lk_shift_uv lk_out_v leakage_pa
end
.endc
.end
