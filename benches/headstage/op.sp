* headstage op bench: supply current, integrator with the reset closed
.param vdd=1.8
.include trim_code.sp

Vop_dd op_vdd 0 {vdd}
Vop_ss op_vss 0 0
Vop_cm op_vcm 0 {vcm}
Vop_rst op_rst 0 {vdd}
Vop_rstb op_rstb 0 0
Iop_bias op_ibias 0 {ibias}
Cop_el op_in 0 2p
Cop_load op_out 0 1p

* Start OUT's operating point at VCM. At 10 % low supply ngspice can otherwise accept a false
* solution with OUT at a rail. OUT alone: with IN set too, a SG13G2 mismatch sample of the offset
* bench failed every stepping and fell back to the transient operating point.
.nodeset v(op_out)={vcm}
Xop_trim op_trim3 op_trim2 op_trim1 op_trim0 trim_drive code={trim_code} high={vdd}
Xop_dut op_vdd op_vss op_in op_vcm op_out op_out op_rst op_rstb op_ibias op_trim3 op_trim2 op_trim1 op_trim0 headstage

.control
set gmin_floor = 1e-15
option gmin = $gmin_floor
echo "gmin_floor = $gmin_floor"
op
* the reference current is drawn from VDD through the bias diode, so I(VDD) holds it
let supply_ua = -i(vop_dd) * 1e6
let op_out_v = v(op_out)
print supply_ua op_out_v
.endc
.end
