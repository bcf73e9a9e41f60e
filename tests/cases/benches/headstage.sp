* Behavioural headstage for the bench tests, sized by the hs_* parameters that the test prepends
.subckt headstage VDD VSS IN VCM OUT FB RST RSTB IBIAS TRIM3 TRIM2 TRIM1 TRIM0

* supply loads
Rhs_bias VDD IBIAS {hs_rbias} noisy=0
Ihs_load VDD VSS {hs_iload}
Rhs_load VDD VSS {hs_rload} noisy=0

* output reference at half the supply, drawing nothing from VDD
Ehs_half half VSS VDD VSS 0.5

* non-inverting input: offset, then the only noisy resistor of the OTA
Vhs_offset VCM offset dc {hs_offset}
Rhs_noise offset plus {hs_rnoise}

* first stage, whose gm falls away where IN goes under hs_floor or over hs_ceiling, as an input
* pair's does when it leaves saturation
Bhs_gm1 VSS first I = {hs_gm1} * v(plus, IN) * (0.5 + 0.5 * tanh((v(IN, VSS) - {hs_floor}) / 0.002))
+ * (0.5 - 0.5 * tanh((v(IN, VSS) - {hs_ceiling}) / 0.002))
Rhs_1 first VSS {hs_r1} noisy=0
Chs_1 first VSS {hs_c1}

* second stage
Ghs_2 VSS OUT first VSS {hs_gm2}
Rhs_2 OUT half {hs_r2} noisy=0
Chs_2 OUT VSS {hs_c2}

* feedback capacitor: fixed part, and binary trim units whose plates go to FB while their bit is set
* and to VCM while it is clear
Chs_f IN FB {hs_cf}
Chs_t3 IN plate3 {8 * hs_cunit}
Bhs_tf3 FB plate3 I = v(FB, plate3) * (0.5 + 0.5 * tanh((v(TRIM3, VSS) - 0.9) / hs_edge) + 1 / hs_roff)
Bhs_tc3 VCM plate3 I = v(VCM, plate3) * (0.5 - 0.5 * tanh((v(TRIM3, VSS) - 0.9) / hs_edge) + 1 / hs_roff)
Chs_t2 IN plate2 {4 * hs_cunit}
Bhs_tf2 FB plate2 I = v(FB, plate2) * (0.5 + 0.5 * tanh((v(TRIM2, VSS) - 0.9) / hs_edge) + 1 / hs_roff)
Bhs_tc2 VCM plate2 I = v(VCM, plate2) * (0.5 - 0.5 * tanh((v(TRIM2, VSS) - 0.9) / hs_edge) + 1 / hs_roff)
Chs_t1 IN plate1 {2 * hs_cunit}
Bhs_tf1 FB plate1 I = v(FB, plate1) * (0.5 + 0.5 * tanh((v(TRIM1, VSS) - 0.9) / hs_edge) + 1 / hs_roff)
Bhs_tc1 VCM plate1 I = v(VCM, plate1) * (0.5 - 0.5 * tanh((v(TRIM1, VSS) - 0.9) / hs_edge) + 1 / hs_roff)
Chs_t0 IN plate0 {hs_cunit}
Bhs_tf0 FB plate0 I = v(FB, plate0) * (0.5 + 0.5 * tanh((v(TRIM0, VSS) - 0.9) / hs_edge) + 1 / hs_roff)
Bhs_tc0 VCM plate0 I = v(VCM, plate0) * (0.5 - 0.5 * tanh((v(TRIM0, VSS) - 0.9) / hs_edge) + 1 / hs_roff)

* summing-node leakage
Rhs_leak_ss IN VSS {hs_rleak_ss} noisy=0
Rhs_leak_dd IN VDD {hs_rleak_dd} noisy=0

* reset T-switch
* ngspice's sw element stays open in ac and noise analyses whatever its state, so each arm is a smooth
* noiseless conductance of 1 S in series with a plain resistor that carries the on-resistance and its noise.
Bhs_1 IN arm1 I = v(IN, arm1) * (0.5 + 0.5 * tanh((v(RST, VSS) - 0.9) / hs_edge) + 1 / hs_roff)
Rhs_arm1 arm1 tee {hs_ron}
Bhs_2 FB arm2 I = v(FB, arm2) * (0.5 + 0.5 * tanh((v(RST, VSS) - 0.9) / hs_edge) + 1 / hs_roff)
Rhs_arm2 arm2 tee {hs_ron}
Bhs_3 tee arm3 I = v(tee, arm3) * (0.5 + 0.5 * tanh((v(RSTB, VSS) - 0.9) / hs_edge) + 1 / hs_roff)
Rhs_arm3 arm3 VCM {hs_ron}
.ends headstage
