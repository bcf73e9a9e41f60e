* headstage cds bench: two samples one 62.5 us period apart with no input current
.param vdd=1.8
.include trim_code.sp
.include ktc_hold.sp
* kT/C amplitude across C_F, set in .control from a .noise run of this circuit before the transient
.param cd_ktc=0

Vcd_dd cd_vdd 0 {vdd}
Vcd_ss cd_vss 0 0
Vcd_cm cd_vcm 0 dc {vcm} ac 1
Icd_bias cd_ibias 0 {ibias}
Ccd_el cd_in 0 2p
Ccd_load cd_out 0 1p

* OUT's operating point starts at VCM, against a false one at low supply (op.sp says why)
.nodeset v(cd_out)={vcm}

* reset opens as in the ramp bench, between two trnoise steps
Vcd_rstd cd_rstd 0 pwl(0 {vdd} 10.5u {vdd} 10.51u 0)
Rcd_rst cd_rstd cd_rst 200k
Ccd_rst cd_rst 0 10p
Vcd_rstbd cd_rstbd 0 pwl(0 0 16.5u 0 16.51u {vdd})
Rcd_rstb cd_rstbd cd_rstb 2k
Ccd_rstb cd_rstb 0 10p

* kT/C held once the reset opens
Xcd_kt cd_rst cd_out cd_fb ktc_hold threshold={vdd / 2} amplitude={cd_ktc}

Xcd_trim cd_trim3 cd_trim2 cd_trim1 cd_trim0 trim_drive code={trim_code} high={vdd}
Xcd_dut cd_vdd cd_vss cd_in cd_vcm cd_out cd_fb cd_rst cd_rstb cd_ibias cd_trim3 cd_trim2 cd_trim1 cd_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"
* kT/C amplitude: .noise across C_F with the reset closed (RST is high at the operating point), in
* this run's circuit, corner and kit, as in the ramp bench. Without a positive figure the bench
* runs no transient and prints no residual.
set cd_ktc_ok = 0
noise v(cd_fb, cd_in) vcd_cm dec 20 1 100g
let cd_ktc_now = onoise_total
if cd_ktc_now > 0
  set cd_ktc_ok = 1
  set cd_ktc_value = "$&cd_ktc_now"
  let ktc_amplitude_uv = cd_ktc_now * 1e6
  print ktc_amplitude_uv
end
if $cd_ktc_ok = 1
  alterparam cd_ktc = $cd_ktc_value
  reset
  * the run ends between two trnoise steps too
  tran 100n 100.5u
  meas tran cd_s0 find v(cd_out) at=30u
  meas tran cd_s1 find v(cd_out) at=92.5u
  * a magnitude, since the row has only an upper limit
  let residual_uv = abs(cd_s1 - cd_s0) * 1e6
  print residual_uv
else
  echo "ERROR: the kT/C noise run gave no amplitude, so no residual is read"
end
.endc
.end
