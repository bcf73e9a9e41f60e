* Behavioural headstage for the bench tests, sized by the hs_* parameters that the test prepends
.subckt headstage VDD VSS IN VCM OUT FB RST RSTB IBIAS

* supply loads
Rhs_bias VDD IBIAS {hs_rbias} noisy=0
Ihs_load VDD VSS {hs_iload}
Rhs_load VDD VSS {hs_rload} noisy=0

* output reference at half the supply, drawing nothing from VDD
Ehs_half half VSS VDD VSS 0.5

* non-inverting input: offset, then the only noisy resistor of the OTA
Vhs_offset VCM offset dc {hs_offset}
Rhs_noise offset plus {hs_rnoise}

* first stage
Ghs_1 VSS first plus IN {hs_gm1}
Rhs_1 first VSS {hs_r1} noisy=0
Chs_1 first VSS {hs_c1}

* second stage
Ghs_2 VSS OUT first VSS {hs_gm2}
Rhs_2 OUT half {hs_r2} noisy=0
Chs_2 OUT VSS {hs_c2}

* feedback capacitor and summing-node leakage
Chs_f IN FB {hs_cf}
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
