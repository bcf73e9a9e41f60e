* seed check: the headstage as an integrator with the reset closed, at the budget's operating point
.include ../../../benches/headstage/trim_code.sp

Vsd_dd sd_vdd 0 {vdd}
Vsd_ss sd_vss 0 0
Vsd_cm sd_vcm 0 {vcm}
Vsd_rst sd_rst 0 {vdd}
Vsd_rstb sd_rstb 0 0
Isd_bias sd_ibias 0 {ibias}
Csd_el sd_in 0 2p
Csd_load sd_out 0 1p
Xsd_trim sd_trim3 sd_trim2 sd_trim1 sd_trim0 trim_drive code={trim_code} high={vdd}
Xsd_dut sd_vdd sd_vss sd_in sd_vcm sd_out sd_out sd_rst sd_rstb sd_ibias sd_trim3 sd_trim2 sd_trim1 sd_trim0 headstage
.end
