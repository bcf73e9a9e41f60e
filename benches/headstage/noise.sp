* headstage noise bench: input-referred noise of the integrator at 10 kHz and 1 kHz, and in-band current noise
.param vdd=1.8
.include trim_code.sp
.param nz_current=0

Vnz_dd nz_vdd 0 {vdd}
Vnz_ss nz_vss 0 0
Vnz_cm nz_vcm 0 dc {vcm} ac {1 - nz_current}
Vnz_rst nz_rst 0 0
Vnz_rstb nz_rstb 0 {vdd}
Inz_bias nz_ibias 0 {ibias}
Cnz_el nz_in 0 2p
Cnz_load nz_out 0 1p

* OUT's operating point starts at VCM, against a false one at low supply (op.sp says why)
.nodeset v(nz_out)={vcm}

* DC path across C_F, open at 10 kHz
Lnz_dc nz_out nz_in 1G

* input of the current-noise run, no current at DC
Inz_sig 0 nz_in dc 0 ac {nz_current}

Xnz_trim nz_trim3 nz_trim2 nz_trim1 nz_trim0 trim_drive code={trim_code} high={vdd}
Xnz_dut nz_vdd nz_vss nz_in nz_vcm nz_out nz_out nz_rst nz_rstb nz_ibias nz_trim3 nz_trim2 nz_trim1 nz_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"

* .noise takes its gain with every AC source applied, so only the input of each run carries one.
* Voltage noise is referred to VCM at code 15. At lower codes the units whose plates are on VCM
* carry VCM to IN too, so VCM's gain falls short of the noise gain and the figure reads high
* (8 % at code 0) although the noise itself does not change, as the current noise shows.
foreach code 15 0
  alterparam trim_code = $code
  alterparam nz_current = 0
  reset
  op
  let nz_trim_code = (8 * v(nz_trim3) + 4 * v(nz_trim2) + 2 * v(nz_trim1) + v(nz_trim0)) / v(nz_vdd)
  let nz_offset_mv = abs(v(nz_out) - v(nz_vcm)) * 1e3
  print nz_trim_code nz_offset_mv
  if nz_offset_mv > 50
    echo "ERROR: v(out) is more than 50 mV from VCM at the operating point"
  end

  if $code = 15
    * referred to VCM, with each device's share at OUT
    noise v(nz_out) vnz_cm lin 1 10k 10k 1
    echo "noise contributions at 10 kHz"
    print all
    let input_noise_nv = inoise_spectrum * 1e9
    let output_noise_uv = onoise_spectrum * 1e6
    print input_noise_nv output_noise_uv

    noise v(nz_out) vnz_cm lin 1 1k 1k 1
    echo "noise contributions at 1 kHz"
    print all
    let input_noise_1k_nv = inoise_spectrum * 1e9
    print input_noise_1k_nv
  else
    noise v(nz_out) vnz_cm lin 1 10k 10k
    let input_noise_code0_nv = inoise_spectrum * 1e9
    print input_noise_code0_nv
  end

  * referred to a current into IN, over the channel's band
  alterparam nz_current = 1
  reset
  noise v(nz_out) inz_sig lin 2500 1 2.5k
  let inband_current_pa = inoise_total * 1e12
  print inband_current_pa
end
.endc
.end
