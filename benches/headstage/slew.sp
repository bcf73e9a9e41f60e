* headstage slew bench: unity-gain step through the closed reset, up and down
.param vdd=1.8
.include trim_code.sp
* 0.6 V centred on VCM, narrowed to stay inside the declared swing and inside the range that the
* unity-gain loop follows (sl_floor to sl_ceiling, set in .control)
.param sl_floor=-1 sl_ceiling=100
.param sl_half={min(0.3, min(vcm - max(swing_low, sl_floor), min(swing_high, sl_ceiling) - vcm))}
.param sl_low={vcm - sl_half} sl_high={vcm + sl_half}
.csparam sl_vcm_value={vcm} sl_swing_low={swing_low} sl_swing_high={swing_high}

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

* The OTA follows VCM in unity gain only as far as its input pair stays in saturation (on SKY130
* the mirror diode holds x0 near 0.95 V, and under about 0.7 V OUT locks near VSS). So VCM is swept
* from its own value 0.3 V down and 0.3 V up first. Where OUT moves more than 5 mV from VCM, against
* its offset at VCM, inside the swing, the step keeps 50 mV inside the last level it followed.
* Nearly every point of these sweeps needs gmin stepping, so each direction goes in 25 mV steps and
* then in 5 mV steps over the first coarse step where OUT lags, which finds the same 5 mV level.
set sl_floor_text = "-1"
set sl_ceiling_text = "100"
set sl_start_text = "$&sl_vcm_value"
foreach sl_sign -1 1
  let sl_end = sl_vcm_value + $sl_sign * 0.3
  let sl_coarse = $sl_sign * 0.025
  set sl_end_text = "$&sl_end"
  set sl_coarse_text = "$&sl_coarse"
  dc vsl_cm $sl_start_text $sl_end_text $sl_coarse_text
  let sl_offset = v(sl_out)[0] - v(sl_vcm)[0]
  set sl_offset_text = "$&sl_offset"
  let sl_lag = abs(v(sl_out) - v(sl_vcm) - sl_offset)
  let sl_index = 1
  let sl_count = length(sl_lag)
  while sl_index < sl_count
    if sl_lag[sl_index] > 5e-3
      break
    end
    let sl_index = sl_index + 1
  end
  if sl_index < sl_count
    * from one 5 mV step before the last coarse level that OUT followed, since a level reached
    * from the next coarse one can differ by a few tenths of a millivolt
    let sl_fine = $sl_sign * 0.005
    let sl_from = v(sl_vcm)[sl_index - 1] - sl_fine
    let sl_to = v(sl_vcm)[sl_index]
    set sl_from_text = "$&sl_from"
    set sl_to_text = "$&sl_to"
    set sl_fine_text = "$&sl_fine"
    dc vsl_cm $sl_from_text $sl_to_text $sl_fine_text
    let sl_lag = abs(v(sl_out) - v(sl_vcm) - $sl_offset_text)
    let sl_index = 1
    let sl_count = length(sl_lag)
    while sl_index < sl_count
      if sl_lag[sl_index] > 5e-3
        break
      end
      let sl_index = sl_index + 1
    end
    * the coarse sweep saw OUT lag at the end of this step, so that level counts as lagging
    if sl_index >= sl_count
      let sl_index = sl_count - 1
    end
    let sl_edge = v(sl_vcm)[sl_index - 1]
    if $sl_sign < 0
      let input_floor_v = sl_edge
      print input_floor_v
      if input_floor_v > sl_swing_low
        let sl_bound = input_floor_v + 0.05
        set sl_floor_text = "$&sl_bound"
      end
    else
      let input_ceiling_v = sl_edge
      print input_ceiling_v
      if input_ceiling_v < sl_swing_high
        let sl_bound = input_ceiling_v - 0.05
        set sl_ceiling_text = "$&sl_bound"
      end
    end
  end
end
let sl_room_low = sl_vcm_value - $sl_floor_text
let sl_room_high = $sl_ceiling_text - sl_vcm_value
if sl_room_low < 0.05 or sl_room_high < 0.05
  echo "ERROR: the unity-gain loop follows VCM less than 0.1 V either side of it, so no step fits"
end
alterparam sl_floor = $sl_floor_text
alterparam sl_ceiling = $sl_ceiling_text
reset

tran 5n 45u
let sl_step = vecmax(v(sl_vcm)) - v(sl_vcm)[0]
let sl_10 = v(sl_vcm)[0] + 0.1 * sl_step
let sl_90 = v(sl_vcm)[0] + 0.9 * sl_step
* each edge is read from its own step on, so that ringing after the rise is not taken for the fall
meas tran sl_r1 when v(sl_out)=$&sl_10 rise=1 td=5u
meas tran sl_r9 when v(sl_out)=$&sl_90 rise=1 td=5u
meas tran sl_f9 when v(sl_out)=$&sl_90 fall=1 td=25u
meas tran sl_f1 when v(sl_out)=$&sl_10 fall=1 td=25u
meas tran sl_rise_end find v(sl_out) at=24.9u
meas tran sl_fall_end find v(sl_out) at=44.9u
* supply current at its peak on the rise, the reference, the tail and what the output stage sources
meas tran sl_idd_low min i(vsl_dd) from=5u to=24.9u
let rise_v_per_us = 0.8 * sl_step / (sl_r9 - sl_r1) / 1e6
let fall_v_per_us = 0.8 * sl_step / (sl_f1 - sl_f9) / 1e6
let rise_supply_peak_ua = -1e6 * sl_idd_low
let slew_v_per_us = rise_v_per_us
if fall_v_per_us < rise_v_per_us
  let slew_v_per_us = fall_v_per_us
end
* each edge must end within a tenth of the step of its level
if abs(sl_rise_end - vecmax(v(sl_vcm))) > 0.1 * sl_step or abs(sl_fall_end - v(sl_vcm)[0]) > 0.1 * sl_step
  echo "ERROR: OUT did not settle at a step level before the next step"
else
  print rise_v_per_us fall_v_per_us slew_v_per_us rise_supply_peak_ua
end
.endc
.end
