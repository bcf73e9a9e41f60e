* headstage slew bench: unity-gain step through the closed reset, up and down
.param vdd=1.8
.include trim_code.sp
* 0.6 V centred on VCM, narrowed where VCM sits less than 0.3 V above the bottom of the swing
.param sl_half={min(0.3, vcm - swing_low)} sl_low={vcm - sl_half} sl_high={vcm + sl_half}

Vsl_dd sl_vdd 0 {vdd}
Vsl_ss sl_vss 0 0
Vsl_cm sl_vcm 0 pwl(0 {sl_low} 5u {sl_low} 5.01u {sl_high} 25u {sl_high} 25.01u {sl_low})
Vsl_rst sl_rst 0 {vdd}
Vsl_rstb sl_rstb 0 0
Isl_bias sl_ibias 0 {ibias}
Csl_el sl_in 0 2p
Csl_load sl_out 0 1p

* OUT's operating point starts at the lower step level, against a false one at low supply (op.sp says why)
.nodeset v(sl_out)={sl_low}
Xsl_trim sl_trim3 sl_trim2 sl_trim1 sl_trim0 trim_drive code={trim_code} high={vdd}
Xsl_dut sl_vdd sl_vss sl_in sl_vcm sl_out sl_out sl_rst sl_rstb sl_ibias sl_trim3 sl_trim2 sl_trim1 sl_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"
tran 5n 45u
let sl_step = vecmax(v(sl_vcm)) - v(sl_vcm)[0]
let sl_10 = v(sl_vcm)[0] + 0.1 * sl_step
let sl_90 = v(sl_vcm)[0] + 0.9 * sl_step
* each edge is read from its own step on, so that ringing after the rise is not taken for the fall
meas tran sl_r1 when v(sl_out)=$&sl_10 rise=1 td=5u
meas tran sl_r9 when v(sl_out)=$&sl_90 rise=1 td=5u
meas tran sl_f9 when v(sl_out)=$&sl_90 fall=1 td=25u
meas tran sl_f1 when v(sl_out)=$&sl_10 fall=1 td=25u
let rise_v_per_us = 0.8 * sl_step / (sl_r9 - sl_r1) / 1e6
let fall_v_per_us = 0.8 * sl_step / (sl_f1 - sl_f9) / 1e6
let slew_v_per_us = rise_v_per_us
if fall_v_per_us < rise_v_per_us
  let slew_v_per_us = fall_v_per_us
end
print rise_v_per_us fall_v_per_us slew_v_per_us
.endc
.end
