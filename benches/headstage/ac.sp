* headstage ac bench: OTA open-loop gain and unity-gain frequency
.param vdd=1.8
.include trim_code.sp

Vac_dd ac_vdd 0 {vdd}
Vac_ss ac_vss 0 0
Vac_cm ac_vcm 0 dc {vcm} ac 1
Vac_rst ac_rst 0 0
Vac_rstb ac_rstb 0 {vdd}
Iac_bias ac_ibias 0 {ibias}
Cac_el ac_in 0 2p
Cac_load ac_out 0 1p

* OUT's operating point starts at VCM, against a false one at low supply (op.sp says why)
.nodeset v(ac_out)={vcm}

* DC through the inductor, IN on AC ground through 1 F
Lac_dc ac_out ac_in 1G
Cac_gnd ac_in 0 1

Xac_trim ac_trim3 ac_trim2 ac_trim1 ac_trim0 trim_drive code={trim_code} high={vdd}
Xac_dut ac_vdd ac_vss ac_in ac_vcm ac_out ac_out ac_rst ac_rstb ac_ibias ac_trim3 ac_trim2 ac_trim1 ac_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"
op
let ac_out_v = v(ac_out)
print ac_out_v
ac dec 20 0.1 1e9
let ac_gain_db = vdb(ac_out)
meas ac dc_gain_db find ac_gain_db at=0.1
meas ac ac_ugbw when ac_gain_db=0 fall=1
let ugbw_mhz = ac_ugbw / 1e6
print ugbw_mhz
.endc
.end
