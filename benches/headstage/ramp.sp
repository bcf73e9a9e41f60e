* headstage ramp bench: C_F trim from two 100 pA ramps, then 5 pA over one 62.5 us period near VCM and near each end of the swing
.param vdd=1.8
.include trim_code.sp
.include ktc_hold.sp
* kT/C amplitude across C_F, set in .control from a .noise run of this circuit before each transient
.param rp_ktc=0

* the calibration current, changed to the 5 pA signal once the code is chosen
.param rp_current=100p
.csparam rp_start={trim_code} rp_step={trim_step} rp_calibration={rp_current}
* largest time step of every transient, from the kit's transient.sp
.csparam rp_tmax={ramp_step}

Vrp_dd rp_vdd 0 {vdd}
Vrp_ss rp_vss 0 0
Vrp_cm rp_vcm 0 dc {vcm} ac 1
Irp_bias rp_ibias 0 {ibias}
Crp_el rp_in 0 2p
Crp_load rp_out 0 1p

* OUT's operating point starts at VCM, against a false one at low supply (op.sp says why)
.nodeset v(rp_out)={vcm}

* reset: RST falls from 10.5 us with a 2 us time constant, RSTB rises at 16.5 us once RST is low,
* RSTB falls at 380.5 us and RST rises slowly from 381.5 us. Every corner of a source sits
* between the 1 us steps of trnoise, because a corner on the same instant stalls the time step.
Vrp_rstd rp_rstd 0 pwl(0 {vdd} 10.5u {vdd} 10.51u 0 381.5u 0 381.51u {vdd})
Rrp_rst rp_rstd rp_rst 200k
Crp_rst rp_rst 0 10p
Vrp_rstbd rp_rstbd 0 pwl(0 0 16.5u 0 16.51u {vdd} 380.5u {vdd} 380.51u 0)
Rrp_rstb rp_rstbd rp_rstb 2k
Crp_rstb rp_rstb 0 10p

* kT/C: noise in series with the reset path while it is closed, held once it opens
Xrp_kt rp_rst rp_out rp_fb ktc_hold threshold={vdd / 2} amplitude={rp_ktc}

* input: the current from 17.5 us, and a servo that parks OUT near each end of the swing
Irp_sig 0 rp_in pwl(0 0 17.5u 0 17.51u {rp_current})
Vrp_gate rp_gate 0 pwl(0 0 95.5u 0 95.6u 1 140.5u 1 140.6u 0 215.5u 0 215.6u 1 300.5u 1 300.6u 0)
Vrp_target rp_target 0 pwl(0 {swing_low + 0.05} 200.5u {swing_low + 0.05} 201.5u {swing_high - 0.05})
Brp_park 0 rp_in I = v(rp_gate) * 1e-7 * (v(rp_out) - v(rp_target))

Xrp_trim rp_trim3 rp_trim2 rp_trim1 rp_trim0 trim_drive code={trim_code} high={vdd}
Xrp_dut rp_vdd rp_vss rp_in rp_vcm rp_out rp_fb rp_rst rp_rstb rp_ibias rp_trim3 rp_trim2 rp_trim1 rp_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"

* The start code is kept in a variable, because alterparam and reset evaluate the .csparam again.
set rp_start_code = "$&rp_start"
set rp_tmax_text = "$&rp_tmax"

* kT/C amplitude: .noise across C_F with the reset closed (RST is high at the operating point), in
* this run's circuit, corner and kit, as the ktc bench reads it. Without a positive figure the bench
* runs no transient and prints no ramp.
set rp_ktc_ok = 0
noise v(rp_fb, rp_in) vrp_cm dec 20 1 100g
let rp_ktc_now = onoise_total
if rp_ktc_now > 0
  set rp_ktc_ok = 1
  set rp_ktc_value = "$&rp_ktc_now"
  let ktc_amplitude_uv = rp_ktc_now * 1e6
  print ktc_amplitude_uv
end
if $rp_ktc_ok = 1
  alterparam rp_ktc = $rp_ktc_value
  reset

  * first calibration, at the start code, and the code by ratio
  * Every run ends between two trnoise steps too.
  tran $rp_tmax_text 90.5u
  meas tran rp_k0 find v(rp_out) at=25u
  meas tran rp_k1 find v(rp_out) at=87.5u
  let trim_cal_mv = (rp_k0 - rp_k1) * 1e3
  * A calibration ramp under 1 mV (C_F ten times too large, or OUT stuck) cannot be read, so the
  * code stays where it is and the ramp rows judge the cell as it stands.
  let rp_first_f = 0
  let trim_first = $rp_start_code
  if trim_cal_mv > 1
    let rp_first_f = rp_calibration * 62.5e-6 / (trim_cal_mv * 1e-3)
    * 0.6 pF is the C_F that the ramp row's I*T/C_F is written for
    let trim_first = $rp_start_code + (0.6e-12 / rp_first_f - 1) / rp_step
  else
    echo "note: the calibration ramp is under 1 mV, so the start code is kept"
  end
  let rp_code = floor(trim_first + 0.5)
  if rp_code < 0
    let rp_code = 0
  end
  if rp_code > 15
    let rp_code = 15
  end
  print trim_cal_mv trim_first
  set rp_first_code = "$&rp_code"
  set rp_first_cap = "$&rp_first_f"

  * second calibration at that code. Where the code moved, the two runs give the step at this
  * corner, which differs from the nominal one because the trim units spread more than C_F.
  alterparam trim_code = $rp_first_code
  reset
  tran $rp_tmax_text 90.5u
  meas tran rp_k2 find v(rp_out) at=25u
  meas tran rp_k3 find v(rp_out) at=87.5u
  let trim_check_mv = (rp_k2 - rp_k3) * 1e3
  let trim_exact = $rp_first_code
  if trim_check_mv > 1
    let rp_second_f = rp_calibration * 62.5e-6 / (trim_check_mv * 1e-3)
    let trim_exact = $rp_first_code + (0.6e-12 / rp_second_f - 1) / rp_step
    * the measured step is used only where it is at least a quarter of the nominal one
    let rp_moved = $rp_first_code - $rp_start_code
    if abs(rp_moved) > 0.5
      let rp_slope = (rp_second_f - $rp_first_cap) / rp_moved
      if rp_slope > 0.25 * rp_step * 0.6e-12
        let trim_exact = $rp_first_code + (0.6e-12 - rp_second_f) / rp_slope
      end
    end
  end
  let trim_code = floor(trim_exact + 0.5)
  if trim_code < 0
    let trim_code = 0
  end
  if trim_code > 15
    let trim_code = 15
  end
  print trim_check_mv trim_exact trim_code
  set rp_chosen = "$&trim_code"

  * confirmation at the chosen code with the signal current, and the kT/C amplitude at that code
  alterparam trim_code = $rp_chosen
  alterparam rp_current = 5p
  reset
  set rp_ktc_ok = 0
  noise v(rp_fb, rp_in) vrp_cm dec 20 1 100g
  let rp_ktc_now = onoise_total
  if rp_ktc_now > 0
    set rp_ktc_ok = 1
    set rp_ktc_value = "$&rp_ktc_now"
    let ktc_amplitude_uv = rp_ktc_now * 1e6
    print ktc_amplitude_uv
  end
  if $rp_ktc_ok = 1
    alterparam rp_ktc = $rp_ktc_value
    reset
    tran $rp_tmax_text 400.5u
    let rp_applied = (8 * v(rp_trim3)[0] + 4 * v(rp_trim2)[0] + 2 * v(rp_trim1)[0] + v(rp_trim0)[0]) / v(rp_vdd)[0]
    if abs(rp_applied - $rp_chosen) > 0.01
      echo "ERROR: the confirmation ran at a trim code other than the one chosen"
    end
    * meas keeps seven digits, which is 1 uV of OUT near the top of the swing, so each ramp is
    * read in millivolts from its own start level
    meas tran rp_a0 find v(rp_out) at=25u
    meas tran rp_b0 find v(rp_out) at=150u
    meas tran rp_c0 find v(rp_out) at=310u
    let rp_a_mv = (v(rp_out) - rp_a0) * 1e3
    let rp_b_mv = (v(rp_out) - rp_b0) * 1e3
    let rp_c_mv = (v(rp_out) - rp_c0) * 1e3
    meas tran rp_a_start find rp_a_mv at=25u
    meas tran rp_a_end find rp_a_mv at=87.5u
    meas tran rp_b_start find rp_b_mv at=150u
    meas tran rp_b_end find rp_b_mv at=212.5u
    meas tran rp_c_start find rp_c_mv at=310u
    meas tran rp_c_end find rp_c_mv at=372.5u
    let rp_dev = abs(v(rp_in) - v(rp_vcm))
    meas tran rp_kick max rp_dev from=379u to=400u
    let ramp_mv = rp_a_start - rp_a_end
    let ramp_low_mv = rp_b_start - rp_b_end
    let ramp_high_mv = rp_c_start - rp_c_end
    let ramp_low_start_v = rp_b0
    let ramp_high_start_v = rp_c0
    let reset_kick_mv = rp_kick * 1e3
    print ramp_mv ramp_low_mv ramp_high_mv ramp_low_start_v ramp_high_start_v reset_kick_mv
  else
    echo "ERROR: the kT/C noise run at the chosen code gave no amplitude, so no ramp is read"
  end
else
  echo "ERROR: the kT/C noise run gave no amplitude, so no ramp is read"
end
.endc
.end
