# Integrating headstage, SKY130

The headstage integrates the channel current on a 0.6 pF feedback capacitor C_F, so 5 pA over
one 62.5 us period of the 16 kHz clock moves the output by I*T/C_F = 0.52083 mV. It follows
the capacitive-feedback headstage of the Lehigh readout ("An Integrated Transimpedance Ion
Channel Current CMOS Amplifier", section 4.1.1), rebuilt on sky130A at 1.8 V. The amplifier is
a two-stage Miller OTA, and a T-switch across C_F resets the integrator when the output nears a
rail. The differentiator downstream takes the difference of samples one period apart, so the
reset pedestal and its kT/C noise cancel.

The netlist is rendered from designs/headstage/headstage.sp.j2 with the sizes that
designs/headstage/hand.py works out from the current and noise budget at ss and 85 C. The
layout is drawn from the same sizes by layout/sky130/headstage.tcl.

## Circuit

| Instance | Device | Size (W/L in um, fingers) | Job |
|---|---|---|---|
| xmp0 | pfet_01v8 | 2/4, 1 | bias diode on IBIAS |
| xmp5 | pfet_01v8 | 2/4, 11 | tail, 2.75 uA |
| xmp1, xmp2 | pfet_01v8_lvt | 8/1, 16 each | input pair (IN on the diode side), own n-well at `tail` |
| xmn3, xmn4 | nfet_01v8 | 1.5/20, 1 | mirror load |
| xmn6 | nfet_g5v0d10v5 | 8/1, 2 | second stage |
| xmp7 | pfet_01v8 | 2/4, 3 | second-stage load, 0.75 uA |
| xrz | res_xhigh_po | 0.35/30 | nulling resistor, about 172 kohm |
| xcc | cap_mim_m3_1 | 10 units of 10x10 | Miller capacitor, 2.06 pF |
| xcf | cap_mim_m3_1 | 4 units of 8.29x8.29 | C_F, top plate on IN |
| xms1, xms2, xms3 | nfet_01v8 | 0.42/0.15 | reset T-switch S1, S2, S3 |

We use the LVT PMOS for the pair because the regular pfet_01v8 needs about 1.2 V of
source-gate voltage at this current, which leaves the tail no headroom. The pair runs near weak
inversion (gm/ID about 18 at ss and 85 C), and the mirror runs at a 0.5 V overdrive so that its
gm is about a fifth of the pair's. The mirror then sits near 1 V, and a thin-oxide second stage
would hold x1 near 0.5 V and push the mirror out of saturation. The thick-oxide nfet_g5v0d10v5
in weak inversion holds x1 near 0.7 V instead. VCM is 0.9 V, which leaves the pair at least 0.22 V (at ss and 85 C)
and the tail at least 0.55 V of drain-source voltage over the three corners, and the mirror
0.25 V above its saturation voltage (noise bench operating points, schematic).

C_F is drawn at 0.570 pF because the extracted layout adds 30 fF of wiring between IN and FB.
S1 sits in an isolated p-well tied to VCM inside a deep n-well, so its junctions on IN carry no
bias with the reset open. Capacitors and the bias are ordinary kit devices; no ideal element is
in the cell.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| IN | inout | summing node (electrode) |
| VCM | input | command voltage, 0.9 V, the OTA's non-inverting input and the T-switch's reference |
| OUT | output | OTA output, declared swing 0.2 to 1.6 V |
| FB | inout | feedback side of C_F and S2; joined to OUT at the next level |
| RST, RSTB | input | reset phase and its complement, full-swing levels |
| IBIAS | input | reference current, 0.25 uA drawn out of the pin (the diode connects it to VDD) |
| TRIM[3:0] | input | C_F trim code, static, full-swing levels |

Port rules:

- RST and RSTB never overlap. RSTB falls before RST starts to rise, and rises only once RST is
  fully low. If S3 tied the middle node to VCM while S1 still conducted, the OTA offset would
  drive current through C_F and walk OUT away from VCM as the reset opens.
- RST rises slowly (the benches use a 0.5 us time constant), so the OTA can absorb C_F's charge
  when the reset closes near a rail. The electrode step is reported as reset_kick.
- The reset starts and settles between two samples of the 16 kHz clock, and the differentiator
  must discard (hold its previous output for) the one difference that spans a reset. Otherwise a
  reset reads as a step hundreds of times the channel's signal. The tile will carry this rule.

## Benches

Every bench is a plain ngspice deck in benches/headstage/ with the operating point of
benches/headstage/operating.sp. Each sets gmin to 1e-15 S before its first analysis and prints
the floor it used, because the default 1e-12 S would put about 0.5 pA on IN. Every bench
loads OUT with 1 pF and IN with the 2 pF electrode, and drives TRIM[3:0] at VDD and VSS levels
through the trim_drive subcircuit of benches/headstage/trim_code.sp. The code is trim_code of
operating.sp (7, the code that hand.py predicts at tt) unless the table says otherwise. The
loop, noise and leak benches run at both end codes, 0 and 15, and print every figure once for
each.

| Bench | Set-up | Figures |
|---|---|---|
| op | integrator with the reset closed | supply_ua (VDD current, reference included) |
| ac | OTA open loop, DC through 1 GH from OUT to IN, IN on AC ground through 1 F, gain at 0.1 Hz | dc_gain_db, ugbw_mhz |
| loop | Middlebrook double injection between OUT and FB, reset open with 1 GH across C_F, then reset closed; fails when v(out) is more than 50 mV from VCM | phase_margin_deg, reset_phase_margin_deg |
| noise | integrator, reset open, 1 GH across C_F; single-point .noise at 10 kHz and at 1 kHz referred to VCM, with each device's share at OUT; current noise into IN from 1 Hz to 2.5 kHz; same operating-point check | input_noise_nv, input_noise_1k_nv, inband_current_pa |
| leak | reset open; IN first found by the loop, then held at that voltage by a source while the DC path is cut | leakage_pa, a magnitude |
| ktc | reset closed, noise across C_F from 1 Hz to 100 GHz | reset_noise_uv |
| ramp | trim code from a 100 pA calibration ramp (below); then reset released at 10.5 us, 5 pA from 15.5 us; OUT's fall over 62.5 us near VCM, then parked near 0.25 V and near 1.55 V; reset closed from the top at 380.5 us | trim_code, trim_exact, trim_cal_mv, ramp_mv, ramp_low_mv, ramp_high_mv, reset_kick_mv |
| settle | OUT parked at swing_low + 0.05 V, reset closed by the port rules and held 40 us; OUT at the end of the hold is the reset level; then the same from min(swing_high, VDD - 0.2 V) - 0.05 V | reset_settle_us (bottom, then top), time from RSTB's fall until OUT stays within 1 mV of the level |
| slew | unity gain through the closed reset, 0.6 V step on VCM | slew_v_per_us (the slower edge) |
| offset | unity gain through the closed reset, 30 mismatch samples | offset_mv |
| cds | reset released, no input, two samples 62.5 us apart | residual_uv, a magnitude |

The kT/C noise enters the ramp and cds benches as a trnoise source that steps every 1 us,
placed in series with the reset path between OUT and FB, and held once the reset opens. S1
itself is inside the cell, so this is the nearest place a bench can reach. Every corner of the
benches' sources sits between two trnoise steps, because ngspice stalls when a source corner
falls on the same instant as a step. Its amplitude
(104 uV) is the ktc bench's figure at tt on the schematic. By hand, the switches alone give
sqrt(kT/C_F) = 83 uV at 27 C, and the OTA's own noise makes up the rest of the 114.5 uV that
the extracted cell gives.

The ramp bench picks the trim code as a production test would. A first transient at trim_code
integrates 100 pA over 62.5 us, which gives the capacitance C_measured = 100 pA * 62.5 us /
trim_cal_mv. The code is then

    trim_exact = trim_code + (0.6 pF / C_measured - 1) / trim_step

rounded to the nearest code and clamped to 0 to 15. trim_step (0.02321) is one unit as a share
of C_F at code 7. For example, a calibration ramp of 10.861 mV reads 0.5755 pF, so trim_exact
is 7 + (0.6 / 0.5755 - 1) / 0.02321 = 8.84 and the bench takes code 9. The second transient
runs at that code with 5 pA and gives the ramp figures. On the schematic the code comes out
about two above the extracted cell's, because the schematic lacks the 30 fF of IN to FB wiring.

The trim units that are switched out have their plates on VCM, so VCM also reaches IN through
them. The noise referred to VCM therefore reads above the OTA's own input noise by the factor
C_sum / (C_sum - C_off), where C_sum is all the capacitance on IN and C_off that of the units on
VCM. That is about 8 % at code 0 and nothing at code 15. The in-band current noise is referred
to a current source at IN and does not carry this factor.

## Results

Sign-off run of commit 0ccd783 on 2026-12-20, by .ci/run on a clean clone (`signoff run signoff/headstage_sky130.toml`,
extracted netlist with RC parasitics). DRC, LVS and extraction pass. The area is 66.9 um by
210.8 um (14079 um2). SIGNOFF OPEN: the ramp rows miss at ss_hot and ff_cold and stand in
signoff/pending.

| Row | Limit | tt | ss_hot | ff_cold | Hand estimate |
|---|---|---|---|---|---|
| supply_current (uA) | at most 4 | 3.733 | 3.737 | 3.733 | 3.75 (0.25 + 2.75 + 0.75) |
| dc_gain (dB) | at least 70 | 78.50 | 78.26 | 78.17 | 78.5, 78.3, 78.2 |
| phase_margin (deg) | at least 55 | 105.5 | 107.0 | 99.3 | 103 at tt |
| input_noise (nV/rtHz) | at most 60 | 53.6 | 57.2 | 52.8 | 36 thermal at ss_hot |
| leakage at 27 C (pA) | at most 0.5 | 0.0047 | 0.0047 | 0.0046 | |
| ramp (mV) | 0.49479 to 0.54688 | 0.5223 | 0.4662 | 0.5981 | 0.5209 at nominal C_F |
| reset_phase_margin (deg) | at least 45 | 53.5 | 58.3 | 52.9 | |
| ramp_low (mV) | as ramp | 0.5220 | 0.4660 | 0.5970 | |
| ramp_high (mV) | as ramp | 0.5220 | 0.4660 | 0.5980 | |
| unity_gain_bandwidth (MHz), stretch | at least 1 | 2.79 | 2.37 | 2.81 | |
| slew_rate (V/us), stretch | at least 0.5 | 0.155 | 0.132 | 0.163 | 0.23 (0.75 uA into 3.3 pF) |
| leakage_hot at 85 C (pA), stretch | at most 0.5 | 0.082 | 0.068 | 0.122 | |
| offset_sigma (mV), stretch | at most 1 | 1.61 (30 samples) | | | |
| cds_residual (uV), stretch | at most 100 | 1.3 | 6.2 | 2.6 | 7.0 at ss_hot from 0.068 pA over one period |
| reset_kick (mV), reported | | 40.5 | 31.0 | 51.3 | |
| reset_noise (uV), reported | | 114.5 | 133.8 | 93.2 | 83 from the switches at tt |

The ramp and cds figures vary slightly from run to run because trnoise does not repeat. The
schematic alone reads 0.548 mV at tt, because it lacks the 30 fF of IN to FB wiring that C_F is
drawn to absorb, so `make size` lists the ramp rows as missed on the schematic.

Hand estimates, from the operating points of the schematic at each corner:

- Gain is gm1/(gds2 + gds4) times gm6/(gds6 + gds7). At tt that is 26.1 uS / 0.616 uS = 42.3
  and 14.0 uS / 70 nS = 200, so 78.5 dB.
- In the integrator the feedback factor is C_F/(C_F + 2 pF + Cgg1) = 0.6/2.865 = 0.21, and
  gm1/(2 pi Cc) = 2.0 MHz, so the loop crosses near 0.42 MHz. The second pole is
  gm6/(2 pi 1.5 pF) = 1.5 MHz and the nulling resistor puts a left-half-plane zero at
  1/(2 pi Cc (Rz - 1/gm6)) = 0.77 MHz, so the margin is 90 - 16 + 29 = 103 deg.
- The pair's thermal noise at ss and 85 C is sqrt(2 * 4kT * 0.65 / gm1) = 32 nV/rtHz with
  gm1 = 24.5 uS, and the mirror adds sqrt(2 * 4kT * (2/3) * gm3) / gm1 = 15 nV/rtHz, so 36 nV/rtHz
  of thermal noise. The noise bench's breakdown at ss and 85 C (schematic) gives 31 nV/rtHz for
  the pair and 28 nV/rtHz for the mirror, whose thermal noise in the kit's model is well above
  the long-channel 2/3. The rest is flicker noise of the mirror (30 nV/rtHz) and the pair
  (18 nV/rtHz), and the bias diode (15 nV/rtHz), which reaches the input through the tail.

## Open items

The ramp rows miss at ss_hot and ff_cold by the MIM spread (+11.5 % gives 0.466 mV and -11.5 %
gives 0.598 mV), which the C_F trim array will correct. The slew rate and the offset spread
miss their stretch rows. These and every part of the plan not built yet are listed in
signoff/pending.
