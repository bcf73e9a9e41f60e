* headstage offset bench: input-referred offset of the OTA in unity gain through the closed reset
.param vdd=1.8
.include trim_code.sp

Vof_dd of_vdd 0 {vdd}
Vof_ss of_vss 0 0
Vof_cm of_vcm 0 {vcm}
Vof_rst of_rst 0 {vdd}
Vof_rstb of_rstb 0 0
Iof_bias of_ibias 0 {ibias}
Cof_el of_in 0 2p
Cof_load of_out 0 1p

* OUT's operating point starts at VCM, against a false one at low supply (op.sp says why)
.nodeset v(of_out)={vcm}
Xof_trim of_trim3 of_trim2 of_trim1 of_trim0 trim_drive code={trim_code} high={vdd}
Xof_dut of_vdd of_vss of_in of_vcm of_out of_out of_rst of_rstb of_ibias of_trim3 of_trim2 of_trim1 of_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"
op
* signed, since the row takes the spread of the samples
let offset_mv = (v(of_out) - v(of_vcm)) * 1e3
print offset_mv
.endc
.end
