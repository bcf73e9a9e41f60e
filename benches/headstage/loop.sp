* headstage loop bench: loop gain by double injection between OUT and FB
.param vdd=1.8
.include trim_code.sp
.param lp_reset=0 lp_u=1

Vlp_dd lp_vdd 0 {vdd}
Vlp_ss lp_vss 0 0
Vlp_cm lp_vcm 0 {vcm}
Vlp_rst lp_rst 0 {lp_reset * vdd}
Vlp_rstb lp_rstb 0 {(1 - lp_reset) * vdd}
Ilp_bias lp_ibias 0 {ibias}
Clp_el lp_in 0 2p
Clp_load lp_out 0 1p

* OUT's operating point starts at VCM, against a false one at low supply (op.sp says why)
.nodeset v(lp_out)={vcm}

* probe: series voltage and shunt current injection at OUT
Vlp_pr lp_fb lp_out dc 0 ac {lp_u}
Ilp_pr 0 lp_out dc 0 ac {1 - lp_u}

* DC path across C_F while the reset is open
Llp_dc lp_fb lp_in 1G

Xlp_trim lp_trim3 lp_trim2 lp_trim1 lp_trim0 trim_drive code={trim_code} high={vdd}
Xlp_dut lp_vdd lp_vss lp_in lp_vcm lp_out lp_fb lp_rst lp_rstb lp_ibias lp_trim3 lp_trim2 lp_trim1 lp_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"

* both end codes of the trim, reset open and then closed at each
foreach code 0 15
  alterparam trim_code = $code
  foreach mode 0 1
    alterparam lp_reset = $mode
    alterparam lp_u = 1
    reset
    op
    let lp_offset_mv = abs(v(lp_out) - v(lp_vcm)) * 1e3
    print lp_offset_mv
    if lp_offset_mv > 50
      echo "ERROR: v(out) is more than 50 mV from VCM at the operating point"
    end
    if $mode = 0
      let lp_trim_code = (8 * v(lp_trim3) + 4 * v(lp_trim2) + 2 * v(lp_trim1) + v(lp_trim0)) / v(lp_vdd)
      print lp_trim_code
    end
    ac dec 40 100 1e9
    let lp_tv = -v(lp_out) / v(lp_fb)
    set lp_vplot = $curplot
    alterparam lp_u = 0
    reset
    ac dec 40 100 1e9
    let lp_ifb = -i(vlp_pr)
    let lp_ti = (1 - lp_ifb) / lp_ifb
    let lp_tvv = {$lp_vplot}.lp_tv
    let lp_t = (lp_tvv * lp_ti - 1) / (lp_tvv + lp_ti + 2)
    let lp_tdb = db(lp_t)
    let lp_tph = cph(lp_t) * 180 / pi
    meas ac lp_fc when lp_tdb=0 fall=1
    meas ac lp_phc find lp_tph at=lp_fc
    if $mode = 0
      let phase_margin_deg = 180 + lp_phc
      let crossover_khz = lp_fc / 1e3
      print phase_margin_deg crossover_khz
    else
      let reset_phase_margin_deg = 180 + lp_phc
      let reset_crossover_khz = lp_fc / 1e3
      print reset_phase_margin_deg reset_crossover_khz
    end
  end
end
.endc
.end
