* headstage start-up bench: supplies, reference and VCM ramped from zero with no initial conditions, then the reset released
.include trim_code.sp
* OUT must come within this of VCM (mV), which leaves room for the offset and the reset pedestal
.csparam su_band_mv=5

* The supply, IBIAS and VCM rise together over 20 us. RST follows the supply, so the reset is
* closed while the OTA starts, and falls at 60.5 us with a 2 us time constant. RSTB rises
* 6 us later, as the port rules ask.
Vsu_dd su_vdd 0 pwl(0 0 20u {vdd})
Vsu_ss su_vss 0 0
Vsu_cm su_vcm 0 pwl(0 0 20u {vcm})
Isu_bias su_ibias 0 pwl(0 0 20u {ibias})
Csu_el su_in 0 2p
Csu_load su_out 0 1p

Vsu_rstd su_rstd 0 pwl(0 0 20u {vdd} 60.5u {vdd} 60.51u 0)
Rsu_rst su_rstd su_rst 200k
Csu_rst su_rst 0 10p
Vsu_rstbd su_rstbd 0 pwl(0 0 66.5u 0 66.51u {vdd})
Rsu_rstb su_rstbd su_rstb 2k
Csu_rstb su_rstb 0 10p

Xsu_trim su_trim3 su_trim2 su_trim1 su_trim0 trim_drive code={trim_code} high={vdd}
Xsu_dut su_vdd su_vss su_in su_vcm su_out su_out su_rst su_rstb su_ibias su_trim3 su_trim2 su_trim1 su_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"

* uic: every node starts at 0 V, with no operating point solved first
tran 20n 120u uic
meas tran startup_reset_v find v(su_out) at=58u
meas tran startup_open_v find v(su_out) at=118u
meas tran su_vcm_v find v(su_vcm) at=118u
let startup_reset_error_mv = abs(startup_reset_v - su_vcm_v) * 1e3
let startup_error_mv = abs(startup_open_v - su_vcm_v) * 1e3
print startup_reset_error_mv startup_error_mv
let su_worst_mv = startup_reset_error_mv
if startup_error_mv > su_worst_mv
  let su_worst_mv = startup_error_mv
end
if su_worst_mv > su_band_mv
  echo "ERROR: OUT did not settle at VCM after the start-up"
else
  let su_error = abs(v(su_out) - v(su_vcm))
  meas tran su_settled when su_error=1e-3 fall=last from=0 to=58u
  let startup_settle_us = su_settled * 1e6
  print startup_settle_us
end
.endc
.end
