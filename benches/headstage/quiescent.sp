* headstage quiescent bench: the class-AB output stage's resting current, read at OUT with mn6 turned off
.param vdd=1.8
.include trim_code.sp
* IN sits this far under VCM (V), and twice as far in the check run
.param qu_step=0.15

* Open loop with the reset open (S3 holds mid at VCM). IN under VCM steers the tail to the IN
* side, so the mirror pulls x1 to VSS and mn6 is off. cb passes no DC, so mp7's gate still rests
* at IBIAS's voltage through rb, and the current that mp7 sources into the source on OUT, held at
* VCM, is the stage's resting current in the closed loop at the same OUT.
Vqu_dd qu_vdd 0 {vdd}
Vqu_ss qu_vss 0 0
Vqu_cm qu_vcm 0 {vcm}
Vqu_in qu_in 0 {vcm - qu_step}
Vqu_out qu_out 0 {vcm}
Vqu_rst qu_rst 0 0
Vqu_rstb qu_rstb 0 {vdd}
Iqu_bias qu_ibias 0 {ibias}

Xqu_trim qu_trim3 qu_trim2 qu_trim1 qu_trim0 trim_drive code={trim_code} high={vdd}
Xqu_dut qu_vdd qu_vss qu_in qu_vcm qu_out qu_out qu_rst qu_rstb qu_ibias qu_trim3 qu_trim2 qu_trim1 qu_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"
op
* current into the source's positive terminal is what the stage sources into OUT
let qu_first_ua = i(vqu_out) * 1e6
set qu_first = "$&qu_first_ua"
let qu_supply_ua = -i(vqu_dd) * 1e6
set qu_supply = "$&qu_supply_ua"
* with IN twice as far under VCM, mn6 must be as far off: the two readings agree when it is
alterparam qu_step = 0.3
reset
op
let qu_check_ua = i(vqu_out) * 1e6
let output_quiescent_ua = $qu_first
let open_supply_ua = $qu_supply
let qu_spread = abs(qu_check_ua - output_quiescent_ua) / abs(output_quiescent_ua)
if output_quiescent_ua <= 0
  echo "ERROR: the output stage sources no current into OUT"
else
  if qu_spread > 0.01
    echo "ERROR: the reading moves with IN, so mn6 is not off"
  else
    print output_quiescent_ua qu_check_ua open_supply_ua
  end
end
.endc
.end
