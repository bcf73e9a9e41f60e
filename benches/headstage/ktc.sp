* headstage ktc bench: noise across C_F with the reset closed, sampled when it opens
.param vdd=1.8
.include trim_code.sp

Vkt_dd kt_vdd 0 {vdd}
Vkt_ss kt_vss 0 0
Vkt_cm kt_vcm 0 dc {vcm} ac 1
Vkt_rst kt_rst 0 {vdd}
Vkt_rstb kt_rstb 0 0
Ikt_bias kt_ibias 0 {ibias}
Ckt_el kt_in 0 2p
Ckt_load kt_out 0 1p

* OUT's operating point starts at VCM, against a false one at low supply (op.sp says why)
.nodeset v(kt_out)={vcm}
Xkt_trim kt_trim3 kt_trim2 kt_trim1 kt_trim0 trim_drive code={trim_code} high={vdd}
Xkt_dut kt_vdd kt_vss kt_in kt_vcm kt_out kt_out kt_rst kt_rstb kt_ibias kt_trim3 kt_trim2 kt_trim1 kt_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"
op
let kt_out_v = v(kt_out)
print kt_out_v
noise v(kt_out, kt_in) vkt_cm dec 20 1 100g
let reset_noise_uv = onoise_total * 1e6
print reset_noise_uv
.endc
.end
