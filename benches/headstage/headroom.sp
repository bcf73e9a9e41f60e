* headstage headroom bench: saturation margin of every signal-path device of the SG13G2 netlist with OUT at each end of the swing
.include trim_code.sp
.param hr_end=0 hr_feedback=100meg
.param hr_target={swing_low + hr_end * (swing_high - swing_low)}

Vhr_dd hr_vdd 0 {vdd}
Vhr_ss hr_vss 0 0
Vhr_cm hr_vcm 0 {vcm}
Vhr_rst hr_rst 0 0
Vhr_rstb hr_rstb 0 {vdd}
Ihr_bias hr_ibias 0 {ibias}
Chr_el hr_in 0 2p
Chr_load hr_out 0 1p

* OUT held at the target by a resistor across C_F and a forced input current
Rhr_fb hr_out hr_in {hr_feedback}
Ihr_sig 0 hr_in {(vcm - hr_target) / hr_feedback}
.nodeset v(hr_in)={vcm} v(hr_out)={hr_target}

Xhr_trim hr_trim3 hr_trim2 hr_trim1 hr_trim0 trim_drive code={trim_code} high={vdd}
Xhr_dut hr_vdd hr_vss hr_in hr_vcm hr_out hr_out hr_rst hr_rstb hr_ibias hr_trim3 hr_trim2 hr_trim1 hr_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"

* PSP reports vds and its saturation voltage vdss as magnitudes for both polarities
foreach end 0 1
  alterparam hr_end = $end
  reset
  op
  let hr_out_v = v(hr_out)
  print hr_out_v
  let mp0_margin_v = @n.xhr_dut.xmp0.nsg13_lv_pmos[vds] - @n.xhr_dut.xmp0.nsg13_lv_pmos[vdss]
  let mp5_margin_v = @n.xhr_dut.xmp5.nsg13_lv_pmos[vds] - @n.xhr_dut.xmp5.nsg13_lv_pmos[vdss]
  let mp1_margin_v = @n.xhr_dut.xmp1.nsg13_hv_pmos[vds] - @n.xhr_dut.xmp1.nsg13_hv_pmos[vdss]
  let mp2_margin_v = @n.xhr_dut.xmp2.nsg13_hv_pmos[vds] - @n.xhr_dut.xmp2.nsg13_hv_pmos[vdss]
  let mn3_margin_v = @n.xhr_dut.xmn3.nsg13_lv_nmos[vds] - @n.xhr_dut.xmn3.nsg13_lv_nmos[vdss]
  let mn4_margin_v = @n.xhr_dut.xmn4.nsg13_lv_nmos[vds] - @n.xhr_dut.xmn4.nsg13_lv_nmos[vdss]
  let mn6_margin_v = @n.xhr_dut.xmn6.nsg13_hv_nmos[vds] - @n.xhr_dut.xmn6.nsg13_hv_nmos[vdss]
  let mp7_margin_v = @n.xhr_dut.xmp7.nsg13_lv_pmos[vds] - @n.xhr_dut.xmp7.nsg13_lv_pmos[vdss]
  print mp0_margin_v mp5_margin_v mp1_margin_v mp2_margin_v mn3_margin_v mn4_margin_v mn6_margin_v mp7_margin_v
  foreach device mp0 mp5 mp1 mp2 mn3 mn4 mn6 mp7
    let hr_margin = {$device}_margin_v
    if hr_margin < 0
      echo "ERROR: x$device is out of saturation with OUT at $&hr_out_v V"
    end
  end
end
.endc
.end
