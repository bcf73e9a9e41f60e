* headstage settle bench: time for OUT to settle when the reset closes near each end of the swing
.param vdd=1.8
.include trim_code.sp
* park levels, the top one kept 0.25 V under the supply so that the deck also runs at 10 % low supply
.param st_low={swing_low + 0.05} st_high={min(swing_high, vdd - 0.2) - 0.05}

Vst_dd st_vdd 0 {vdd}
Vst_ss st_vss 0 0
Vst_cm st_vcm 0 {vcm}
Ist_bias st_ibias 0 {ibias}
Cst_el st_in 0 2p
Cst_load st_out 0 1p

* Start the operating point at VCM. At 10 % low supply ngspice otherwise accepts a false
* solution with OUT at the bottom rail and the Miller node at -7e14 V.
.nodeset v(st_out)={vcm} v(st_in)={vcm}

* reset: opened at 10.5 us, closed from the bottom at 70.5 us, opened at 110.5 us, closed from
* the top at 170.5 us. RSTB falls 1 us before RST starts to rise with a 2 us time constant, and
* rises 6 us after RST starts to fall.
Vst_rstd st_rstd 0 pwl(0 {vdd} 10.5u {vdd} 10.51u 0 71.5u 0 71.51u {vdd} 110.5u {vdd} 110.51u 0 171.5u 0 171.51u {vdd})
Rst_rst st_rstd st_rst 200k
Cst_rst st_rst 0 10p
Vst_rstbd st_rstbd 0 pwl(0 0 16.5u 0 16.51u {vdd} 70.5u {vdd} 70.51u 0 116.5u 0 116.51u {vdd} 170.5u {vdd} 170.51u 0)
Rst_rstb st_rstbd st_rstb 2k
Cst_rstb st_rstb 0 10p

* servo that parks OUT, released 5 us before each reset
Vst_gate st_gate 0 pwl(0 0 17.5u 0 17.6u 1 65.5u 1 65.6u 0 117.5u 0 117.6u 1 165.5u 1 165.6u 0)
Vst_target st_target 0 pwl(0 {st_low} 112.5u {st_low} 112.6u {st_high})
Bst_park 0 st_in I = v(st_gate) * 1e-7 * (v(st_out) - v(st_target))

Xst_trim st_trim3 st_trim2 st_trim1 st_trim0 trim_drive code={trim_code} high={vdd}
Xst_dut st_vdd st_vss st_in st_vcm st_out st_out st_rst st_rstb st_ibias st_trim3 st_trim2 st_trim1 st_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"
tran 100n 211.5u

* from the bottom: the level is OUT at the end of the 40 us hold
meas tran settle_low_start_v find v(st_out) at=70.5u
meas tran st_low_level find v(st_out) at=110.5u
let st_low_error = abs(v(st_out) - st_low_level)
meas tran st_low_settled when st_low_error=1e-3 fall=last from=70.5u to=110.5u
let reset_settle_us = (st_low_settled - 70.5e-6) * 1e6
print reset_settle_us

* from the top
meas tran settle_high_start_v find v(st_out) at=170.5u
meas tran st_high_level find v(st_out) at=210.5u
let st_high_error = abs(v(st_out) - st_high_level)
meas tran st_high_settled when st_high_error=1e-3 fall=last from=170.5u to=210.5u
let reset_settle_us = (st_high_settled - 170.5e-6) * 1e6
print reset_settle_us
.endc
.end
