* headstage cds bench: two samples one 62.5 us period apart with no input current
.param vdd=1.8
.include trim_code.sp
.include ktc_hold.sp
* kT/C amplitude across C_F at tt, from the ktc bench
.param cd_ktc=104u

Vcd_dd cd_vdd 0 {vdd}
Vcd_ss cd_vss 0 0
Vcd_cm cd_vcm 0 {vcm}
Icd_bias cd_ibias 0 {ibias}
Ccd_el cd_in 0 2p
Ccd_load cd_out 0 1p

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
* the run ends between two trnoise steps too
tran 20n 100.5u
meas tran cd_s0 find v(cd_out) at=30u
meas tran cd_s1 find v(cd_out) at=92.5u
* a magnitude, since the row has only an upper limit
let residual_uv = abs(cd_s1 - cd_s0) * 1e6
print residual_uv
.endc
.end
