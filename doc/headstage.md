# Integrating headstage, SKY130

The headstage integrates the channel current on a 0.6 pF feedback capacitor C_F, so 5 pA over
one 62.5 us period of the 16 kHz clock moves the output by I*T/C_F = 0.52083 mV. C_F is a fixed
MIM part and a four-bit binary trim, set once for each chip, that takes out the kit's MIM spread. It follows
the capacitive-feedback headstage of the Lehigh readout ("An Integrated Transimpedance Ion
Channel Current CMOS Amplifier", section 4.1.1), rebuilt on sky130A at 1.8 V. The amplifier is
a two-stage Miller OTA with a class-AB output stage, and a T-switch across C_F resets the
integrator when the output nears a rail. The differentiator downstream takes the difference of samples one period apart, so the
reset pedestal and its kT/C noise cancel.

The netlist is rendered from designs/headstage/headstage.sp.j2 with the sizes in
designs/headstage/sky130A/sizes.toml, which saunter's search chose (doc/saunter.md, Search). The
search starts from the hand-equation seed that hand.py works out from the current and noise
budget at ss and 85 C and the gm/ID tables (seed.toml), and keeps every size that it does not
vary. The layout is drawn from the same sizes by layout/sky130/headstage.tcl. Sizing, below, gives
the seed, the winner and the extracted winner side by side.

## Circuit

| Instance | Device | Size (W/L in um, fingers) | Job |
|---|---|---|---|
| xmp0 | pfet_01v8 | 2/4, 1 | bias diode on IBIAS |
| xmp5 | pfet_01v8 | 2/4, 11 | tail, 2.75 uA |
| xmp1, xmp2 | pfet_01v8_lvt | 8/1, 16 each | input pair (IN on the diode side), own n-well at `tail` |
| xmn3, xmn4 | nfet_01v8 | 1.5/20, 1 | mirror load |
| xmn6 | nfet_g5v0d10v5 | 8/1, 1 | second stage |
| xmp7 | pfet_01v8 | 2/4, 3 | class-AB pull-up, gate on fg, 0.75 uA at rest |
| xcb | cap_mim_m3_1 | 2 units of 10x10 | couples x1 to fg, 0.41 pF at tt, top plate on fg |
| xrb | res_xhigh_po | 0.35/288, drawn in 9 pieces | holds fg at IBIAS's voltage, 2.12 Mohm at tt (2.44 at ss_hot, 1.81 at ff_cold) |
| xrz | res_xhigh_po | 0.35/22 | nulling resistor, 162 kohm at tt (186 at ss_hot, 138 at ff_cold) |
| xcc | cap_mim_m3_1 | 9 units of 10x10 | Miller capacitor, 1.85 pF |
| xcf | cap_mim_m3_1 | 4 units of 7.6x7.6 | fixed part of C_F, 480.5 fF, top plate on IN |
| xct0 to xct3 | cap_mim_m3_1 | 1, 2, 4 and 8 units of 2.4x2.4 | binary trim of C_F, 13.0 fF a unit, top plates on IN |
| xmtf*, xmtc* | nfet_01v8 and pfet_01v8 | 0.42/0.15 | transmission gates, a unit's plate to FB or to VCM |
| xmti* | nfet_01v8 and pfet_01v8 | 0.42/0.15 | inverters, TRIM[k] to its complement |
| xms1, xms2, xms3 | nfet_01v8 | 0.42/0.15 | reset T-switch S1, S2, S3 |
| xms2p | pfet_01v8 | 0.42/0.15 | pfet half of S2, gate on RSTB |

We use the LVT PMOS for the pair because the regular pfet_01v8 needs about 1.2 V of
source-gate voltage at this current, which leaves the tail no headroom. The pair runs near weak
inversion (gm/ID about 18 at ss and 85 C), and the mirror runs at a 0.5 V overdrive so that its
gm is about a fifth of the pair's. The mirror then sits near 1 V, and a thin-oxide second stage
would hold x1 near 0.5 V and push the mirror out of saturation. The thick-oxide nfet_g5v0d10v5
in weak inversion holds x1 near 0.7 V instead. VCM is 0.9 V, which leaves the pair at least 0.22 V (at ss and 85 C)
and the tail at least 0.55 V of drain-source voltage over the three corners, and the mirror
0.25 V above its saturation voltage (noise bench operating points, schematic).

S2 is a transmission gate. An nfet alone, with its body at VSS, barely conducts with FB near the
top of the swing (its gate drive of about 0.9 V sits at its threshold at ss), so the reset did not
close from there. The pfet half is driven by RSTB, which is low for the whole reset. Because of
the port rules below, S3 is off (RSTB under about 1.5 V) before the pfet turns on (RSTB under FB
less its threshold, at most about 0.95 V), so FB is never tied to VCM through S2 and S3.
S1 sits in an isolated p-well tied to VCM inside a deep n-well, so its junctions on IN carry no
bias with the reset open. Capacitors and the bias are ordinary kit devices; no ideal element is
in the cell.

## Class-AB output stage

The class-A second stage sourced a fixed 0.75 uA into OUT. A rising edge through the closed reset
charges OUT's load and the Miller capacitor together (about 3.5 pF and 1.9 pF on SKY130), so it
rose at 0.75 uA / 5.4 pF, about 0.14 V/us: the extracted cells read 0.122 V/us on SKY130 and
0.131 V/us on SG13G2 at ss_hot, against the slew_rate row's 0.5. The output stage is now a
quasi-floating-gate push-pull on both kits. The first stage is unchanged.

| Instance | Between | Job |
|---|---|---|
| xmn6 | OUT and VSS, gate x1 | pull-down, as before |
| xmp7 | OUT and VDD, gate fg | pull-up; its gate is fg, no longer IBIAS |
| xcb | fg and x1, MIM, top plate on fg | carries x1's moves onto fg |
| xrb | IBIAS and fg, poly | holds fg at IBIAS's voltage at rest |

When x1 falls on a rising edge, mn6 turns off and fg falls with it, so mp7 sources several times
its resting current. When x1 rises, mn6 sinks and fg rises, so mp7 turns down.

### Resting current

cb passes no DC, so at rest fg sits at IBIAS's voltage, less rb times mp7's gate leakage (a few pA
on SG13G2's thin oxide, about 10 uV through 2 Mohm, 0.03 % of the current; less on SKY130). mp7
then mirrors the bias diode by its fingers, with the same finger and length, as the class-A load
did: 3 x 0.25 = 0.75 uA on SKY130 and 5 x 0.25 = 1.25 uA on SG13G2. So the resting current holds
over corners, temperature and a 10 % low supply exactly as the old load's did, and only the
drain-source voltages of mp0 and mp7 differ (a few per cent through channel-length modulation).
The quiescent bench reads it at OUT with mn6 turned off: 0.749 uA on SKY130 and 1.254 uA on SG13G2
at every locked corner on the schematic (Results has the extracted figures).

SG13G2 spends 0.5 uA more than its class-A cell on the output stage (supply 3.74 uA against 4),
because its reset loop needs the larger gm (below). mn6 has 33 fingers in place of 20, so it runs
at the current density it had and x1 rests where it did, next to the mirror diode (the systematic
offset is -0.53 mV at ss_hot, as in the class-A cell).

### Peak current and time constant

A rise at 0.5 V/us needs (C_L + Cc) x 0.5 V/us: 2.7 uA on SKY130 (3.5 pF and 1.9 pF at tt) and
3.3 uA on SG13G2 (3.5 pF and 3.0 pF). The first stage can move x1 no faster than I_tail/Cc, which
is 1.5 V/us on SKY130 and 0.74 V/us on SG13G2 at tt, so that is the ceiling of the slew on a large
step. fg moves by k = cb / (cb + C_gg7) of x1's move, 0.81 on SKY130 (cb 2 units, 0.47 pF at ss_hot,
against mp7's 107 fF) and 0.84 on SG13G2 (10 units, 1.67 pF, against 308 fF). x1 rests at about
0.72 to 0.77 V on SKY130 and 0.46 V on SG13G2, and the mirror can pull it to VSS, so fg can fall by
about 0.55 V and 0.38 V; a rise needs a small part of that (the reviewer's model moved fg by 0.12 V and 0.07 V). The
slew bench prints the supply's peak on the rise: 8.9 uA on SKY130 and 6.2 uA on SG13G2 at tt on
the extracted cells, which is the tail, the reference and mp7's peak.

The coupling decays with rb (cb + C_gg7): 1.4 us on SKY130 (rb 2.44 Mohm) and 4.3 us on SG13G2
(rb 2.16 Mohm) at ss_hot, from the kit's sheet and MIM figures, a corner at 110 kHz and 37 kHz; at
ff_cold both are about 40 % shorter. An edge of
the slew bench takes well under 1 us, so most of the coupling holds through it. While it decays,
the first stage keeps pulling x1 down.

### Loop and noise

Above the rb corner the output stage's transconductance is mn6's plus k times mp7's, so the second
pole moves up, and Rz, sized for mn6's gm alone, put its zero too low: on the SKY130 schematic
the reset-mode margin fell from 56 to 36 deg at tt with Rz left at 38 um. Rz goes to 22 um on SKY130, and on SG13G2 to
38 um with Cc at 20 units instead of 16 (the attempts below). The hand equations take the
output stage's gm as mn6's plus k times mp7's. The integrator's loop crosses over near 200 kHz
(reviewer's model), above the rb corner at ss_hot, so it sees the new gm and Rz as well; its phase margin rows are in
Results. Below the corner mp7 is a plain mirror load, so the DC gain and the systematic offset are
those of the class-A cell.

The pole and zero at the rb corner sit where the reset-mode loop gain is only 18 to 21 dB on
SKY130 and about 26 dB on SG13G2 (reviewer's model), so their slow tail is close to the 1 mV band
of reset_settle; the settle bench reads it at every corner (Results).

rb's thermal noise, sqrt(4kT rb) = 190 nV/rtHz, reaches fg only below its corner and is divided by
the first stage's gain when referred to IN: at 10 kHz its share is about 1 nV/rtHz on SKY130 and
2.4 nV/rtHz on SG13G2, under 0.1 nV/rtHz in quadrature with the rest.

### Start-up, low supply and what fg remembers

fg has a DC path at all times, so nothing floats at start-up. At 10 % low supply the resting
current does not move and mp7's headroom at the top of the swing is the class-A load's.

fg does keep the memory of a large step for a few time constants. If the reset opens while it
decays, x1 is still moving and the integration drifts: the reviewer's model gives 6.4 mV on SG13G2
when the reset opens 5 us after the start-up ramp, 29 uV at 40 us, and about 1 mV after a reset
from a railed OUT (tens of uV on SKY130). On SG13G2 the start-up bench opens the reset 40 us
after the ramp and finds OUT within 1 mV of VCM one period later (tests/test_headroom.py). The tile must leave as long after start-up
and after a reset from a rail.

rb also loads IBIAS, which biases the tail: on an edge a few tens of nA flow through it (model: up
to 58 nA on SKY130 and 34 nA on SG13G2), a fifth of the reference, and the tail follows until fg
has settled. Channels that share one IBIAS line would disturb each other this way, so the tile
must give each its own reference or show that it does not matter.

### The planned window reset

In the planned chain a channel is reset once OUT leaves a window of about +-60 mV around VCM on
SKY130 (about +-30 mV on SG13G2), so a reset moves OUT by that much, not by the row's 0.6 V. A
60 mV step steers about half the tail (the pair runs at a gm/ID near 18, so tanh(60 mV x 18 / 2) =
0.5), so such a reset is mostly small-signal: its time is set by the reset-mode bandwidth, about
1 us, not by the slew (the model settles a 60 mV step in 0.7 to 1.2 us, against 1.3 to 5.2 us for
the class-A cell). What the class-AB stage buys is the large step: a reset from the ends of the
swing, which the settle bench times (SKY130's worst end went from 9.7 to 7.7 us), and the rising
edge of the slew row.

### The slew bench and the input range

The slew bench steps VCM in unity gain through the closed reset and times each edge of OUT from
10 % to 90 %. On SKY130 the unity-gain loop does not follow VCM down to 0.6 V, the lower level of
the old 0.6 V step: with IN there the IN-side pair device has no drain-source voltage left against
the mirror diode at 0.95 V, and at DC OUT sits at 0.25 V (tt) or locks at 0.014 V (ss_hot). The
class-A cell does the same; the bench read only the first crossing of each edge and missed it. The
bench now sweeps VCM down from its own value first, takes the lowest level that OUT follows within
5 mV (input_floor_v: 0.70 to 0.78 V on SKY130 over the corners), and starts the step 50 mV above it
where that is above the bottom of the swing. It sweeps up as well, and at ss_hot OUT follows only
to 1.045 V (input_ceiling_v), so the SKY130 step is 0.15 to 0.3 V. It also refuses
an edge that does not end at its level. On SG13G2 the floor lies under the swing, and the step is
the 0.2 V it was. The floor is the mirror's headroom, which also sets SKY130's systematic offset and
which the SKY130 re-size takes up.

## Sizing

saunter's search sized the cell over thirteen variables (bias current, finger counts, the pair's,
mirror's and second stage's lengths, Cc and Rz), two objectives (supply current and input noise
at 10 kHz, each at its worst corner) and every binding row at the three locked corners
(doc/saunter.md, Search). Its winner draws the seed's current. Against the seed it has one finger
of the second stage instead of two and Rz of 38 um instead of 23 um, so the reset-mode margin
has room for the layout. The run and its front are in doc/search/sky130A/.

| Row | Limit | Seed, schematic | Winner, schematic | Winner, extracted |
|---|---|---|---|---|
| supply_current (uA) | at most 4 | 3.737 | 3.736 | 3.737 |
| dc_gain (dB) | at least 70 | 78.18 | 78.41 | 78.40 |
| phase_margin (deg) | at least 55 | 87.99 | 101.3 | 96.33 |
| input_noise (nV/rtHz) | at most 60 | 56.40 | 56.56 | 57.12 |
| ramp (mV) | 0.49479 to 0.54688 | 0.5173 to 0.5250 | 0.5173 to 0.5249 | 0.5167 to 0.5244 |
| reset_phase_margin (deg) | at least 45 | 49.76 | 55.99 | 48.21 |
| trim_code | 1 to 14 | 7, 2, 13 | 7, 2, 13 | 7, 2, 13 |
| reset_settle (us) | at most 20 | 8.58 | 9.33 | 9.71 |
| unity_gain_bandwidth (MHz), stretch | at least 1 | 1.95 | 3.40 | 2.85 |
| slew_rate (V/us), stretch | at least 0.5 | 0.136 | 0.128 | 0.122 |
| systematic_offset (mV), stretch | -1 to 1 | -7.96 | -6.96 | -6.98 |
| input_noise_1k (nV/rtHz), stretch | at most 100 | 106.6 | 107.0 | 108.0 |
| inband_current_noise (pA), stretch | at most 0.1 | 0.116 | 0.116 | 0.118 |
| reset_noise (uV), stretch | at most 300 | 93.3 | 136.3 | 144.4 |

Each figure is the worst over tt, ss_hot and ff_cold (the trim codes are given at each). The
schematic columns come from `saunter measure designs/headstage --kit sky130A --wiring` (with
`--sizes seed.toml` for the seed) at commit 238557e, on the schematic with the layout's wiring on
IN that the search adds (25 fF from IN to FB and 1 fF a trim unit). The extracted column is the
sign-off run under Results. The search asks the schematic for 10 deg beyond the reset-mode
limit, because extraction takes 6 to 8 deg from it. The winner's noise is 5.7 % under the limit on the
schematic and 4.8 % after extraction, short of our goal of 10 %.

This table is of the class-A cell. The class-AB output stage kept every size the search chose but
Rz, which went from 38 to 22 um, and added cb and rb from the seed (Class-AB output stage), so
sizes.toml is no longer the search's output alone. The search runs again on this topology in the
SKY130 re-size.

## C_F trim

The kit's MIM model moves C_F by +14 % at ss_hot (high capacitance) and by -13 % at ff_cold (low),
which is more than the 5 % the ramp rows allow. C_F is therefore a fixed part and a four-bit
binary trim. Every unit has its top plate on IN. While its bit is set, a unit's other plate goes
to FB through a transmission gate and the unit is part of C_F. While the bit is clear, the plate
goes to VCM through a second transmission gate, so it never floats and the unit only adds to the
capacitance on IN. The trim switches touch only the plates, never IN, so they add no junction
leakage to the summing node, and the gates conduct over the whole swing of FB.

The first hand equations sized the trim from the kit's corner values of cap_mim_m3_1 (2.00, 2.23 and 1.78 fF/um2,
with 0.150, 0.245 and 0.055 um added to each side) and the wiring of the extracted layout (25 fF
from IN to FB, and about 1 fF from IN to the plate of each unit). It takes the smallest unit that
leaves 1.5 codes spare at both ends and a fixed part that centres the range. One step is 14.0 fF,
2.32 % of C_F at code 7, so a trimmed ramp lies within 1.2 % of I*T/C_F by rounding.

| Corner | Code by hand | trim_exact of the ramp bench | Code chosen |
|---|---|---|---|
| tt | 6.75 | 6.73 | 7 |
| ss_hot | 1.57 | 1.56 | 2 |
| ff_cold | 13.45 | 13.39 | 13 |

The bench's figures come from the sign-off run named under Results, on the extracted netlist.

### Finding the code

The code is set once for each chip, with the reset released and a known calibration current
into IN, in the way the ramp bench does it:

1. Set the code to 7 and measure OUT's fall over one 62.5 us period with 100 pA into IN (about
   10.4 mV). The capacitance is C = 100 pA * 62.5 us / ramp.
2. Take code = 7 + (0.6 pF / C - 1) / 0.02317, rounded to the nearest code between 0 and 15.
3. Measure again at that code. Where the code moved, the two measurements give the real step at
   this chip, and the code is taken again on the line through them: code = c1 + (0.6 pF - C1) /
   ((C1 - C) / (c1 - 7)). This matters because the small trim units spread more than the fixed
   part (+20 % against +14 % at ss_hot). At ss_hot, for example, step 2 gives 1.37 (code 1) and
   step 3 gives 1.56 (code 2).

After this trim the ramp rows hold at every locked corner (Results). A calibration ramp under
1 mV cannot be read, and the code then stays at 7.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| IN | inout | summing node (electrode) |
| VCM | input | command voltage, 0.9 V, the OTA's non-inverting input and the T-switch's reference |
| OUT | output | OTA output, declared swing 0.2 to 1.6 V |
| FB | inout | feedback side of C_F and S2; joined to OUT at the next level |
| RST, RSTB | input | reset phase and its complement, full-swing levels |
| IBIAS | input | reference current, 0.25 uA drawn out of the pin (the diode connects it to VDD). The supply current is about 15 times IBIAS, so the supply_current row needs IBIAS no more than 7 % above 0.25 uA |
| TRIM[3:0] | input | C_F trim code, static, full-swing levels |

Port rules:

- RST and RSTB never overlap. RSTB falls before RST starts to rise, and rises only once RST is
  fully low. If S3 tied the middle node to VCM while S1 still conducted, the OTA offset would
  drive current through C_F and walk OUT away from VCM as the reset opens.
- RST rises slowly (the benches use a 2 us time constant), so the OTA can absorb C_F's charge
  when the reset closes near a rail. The electrode step is the reset_kick row. With the strong S2
  a 0.5 us time constant gave 65 to 74 mV (make check of commit 957c251), and 2 us gives 38 to
  40 mV (Results).
- RSTB rises 6 us after RST starts to fall, when RST is under 0.1 V.
- The reset starts and settles between two samples of the 16 kHz clock, and the differentiator
  must discard (hold its previous output for) the one difference that spans a reset. Otherwise a
  reset reads as a step hundreds of times the channel's signal. The tile will carry this rule.

## Layout

layout/sky130/headstage.tcl draws the cell in Magic from sizes.toml with the kit's device
generators, one block of single-finger devices a role, stacked from the trim switches at the top
to Cc at the bottom, with the wiring on trunks west and east of the blocks. The pair sits in its
own n-well inside a tap ring, S1 in an isolated p-well, and the reset and trim clocks run on the
east side so they never cross IN. Each role is drawn with the model, W, L and finger count (or
unit count, or trim bits) that the file gives. designs/headstage/roles.json lists the roles and the
keys each one takes, and [operating] is left to the benches.

Before the generator runs, `make` passes the file through saunter's check of a sizes file
(`saunter check-sizes`, doc/saunter.md, Checks of the inputs), which refuses a missing or unknown
table or key, a count that is not a whole number of at least 1, a W or L off the 5 nm grid or
under the least that the kit's Magic generator draws, a resistor width the kit has no generator
for, and a model of the wrong class or of the other kit. The check writes the sizes.json that the
generator reads. The generator then refuses what it alone knows, and stops with a message that
names the key (for example `sizes: pair.fingers = 18: the pair is drawn as two mirrored ABBA
rows, so it takes a multiple of four`):

| Size | Refused when |
|---|---|
| pair fingers | not a multiple of four |
| any W or L | changed by the kit's own check of that device (a MIM side over 30 um, or a resistor piece the kit draws otherwise) |
| capacitor model | a MIM other than cap_mim_m3_1 (the arrays are strapped on met4) |

Both sets of refusals are cases in tests/cases/layout_roles/refused.toml, each just past its limit.

A [switch_in] table, where a sizes file gives one, sizes S1 apart from S2 and S3, as the
template does. A long Rz or rb is drawn in an odd number of equal pieces of at most 40 um, each
rounded to the grid, so a resistor longer than 40 um may be drawn up to a few nanometres off its
length; the hand equations pick rb's length so that its pieces are whole micrometres (288 um in 9
pieces of 32). rb and cb are drawn below Cc: rb as its own block of pieces between IBIAS and fg,
and cb as a MIM array with its top plates on fg and its bottom plates on x1.

tests/test_layout_roles.py builds the layout once for each role with every number of that role
changed (tests/cases/layout_roles/changes.toml) and runs `signoff run --only lvs` on it, on two
workers. The change steps are chosen so that a dropped key still moves the role's total W or area.
Every role passes in the .ci/run of commit 134991e. The generator of commit f96b194 failed five
of them (switch, switch_in, switch_p, trim_n and trim_p, each drawn with one finger). The same
file holds the refused cases of the table above, each just past its limit.

## Benches

Every bench is a plain ngspice deck in benches/headstage/. The operating point comes from
designs/headstage/sky130A/operating.sp, which saunter renders from the [operating] section of the
sizes and the configuration includes ahead of every bench. Each sets gmin to 1e-15 S before its first analysis and prints
the floor it used, because the default 1e-12 S would put about 0.5 pA on IN. Every bench
loads OUT with 1 pF and IN with the 2 pF electrode, and drives TRIM[3:0] at VDD and VSS levels
through the trim_drive subcircuit of benches/headstage/trim_code.sp, which refuses a code outside
0 to 15 or a fraction (ngspice then stops with "unknown parameter (inf)" on the source
code_must_be_an_integer_from_0_to_15, where it used to drive 16 as 0 and 7.5 as 7). The code is trim_code of
operating.sp (7, the code that the hand equations predict at tt) unless the table says otherwise.
Every deck in benches/headstage but start-up gives ngspice a .nodeset of OUT at VCM (the slew
bench at its lower step level; settle and headroom set IN too, as before), because at 10 % low
supply ngspice once accepted a false operating point with OUT at a rail; start-up begins from 0 V
on purpose. OUT alone, because with IN set as well one SG13G2 mismatch sample of the offset bench
(tt, sample 29) failed every stepping and fell back to ngspice's transient operating point, where
OUT alone converges by gmin stepping to the same offset within 0.002 mV. The model bench of
saunter model-bench sets the cell's OUT the same way. The
loop and leak benches run at both end codes, 0 and 15, and print every figure once for each.
The noise bench takes its voltage noise at code 15 and its current noise at both end codes
(see Noise).

| Bench | Set-up | Figures |
|---|---|---|
| op | integrator with the reset closed | supply_ua (VDD current, reference included) |
| ac | OTA open loop, DC through 1 GH from OUT to IN, IN on AC ground through 1 F, gain at 0.1 Hz | dc_gain_db, ugbw_mhz |
| loop | Middlebrook double injection between OUT and FB, reset open with 1 GH across C_F, then reset closed, at codes 0 and 15; fails when v(out) is more than 50 mV from VCM | phase_margin_deg, reset_phase_margin_deg |
| noise | integrator, reset open, 1 GH across C_F; single-point .noise at 10 kHz and at 1 kHz referred to VCM at code 15, with each device's share at OUT; 10 kHz at code 0 for the record; current noise into IN from 1 Hz to 2.5 kHz at codes 0 and 15; same operating-point check | input_noise_nv, input_noise_1k_nv, input_noise_code0_nv, inband_current_pa |
| leak | reset open, at codes 0 and 15; IN first found by the loop, then held at that voltage by a source while the DC path is cut | leakage_pa, a magnitude |
| ktc | reset closed, noise across C_F from 1 Hz to 100 GHz | reset_noise_uv, kt_out_v (OUT at the operating point) |
| ramp | .noise across C_F with the reset closed for the kT/C amplitude; the trim procedure above with two 100 pA runs; .noise again at the chosen code; then reset released at 10.5 us, 5 pA from 17.5 us; OUT's fall over 62.5 us near VCM, then parked near 0.25 V and near 1.55 V; reset closed from the top at 380.5 us | ktc_amplitude_uv (twice), trim_cal_mv, trim_first, trim_check_mv, trim_exact, trim_code, ramp_mv, ramp_low_mv, ramp_high_mv, reset_kick_mv |
| settle | OUT parked at swing_low + 0.05 V, reset closed by the port rules and held 40 us; OUT at the end of the hold is the reset level; then the same from min(swing_high, VDD - 0.2 V) - 0.05 V | reset_settle_us (bottom, then top), time from RSTB's fall until OUT stays within 1 mV of the level |
| slew | unity gain through the closed reset; VCM first swept down from its own value to find the lowest level OUT follows within 5 mV, then a 0.6 V step on VCM, narrowed to stay above the bottom of the swing and 50 mV above that level; each edge read from 10 % to 90 % of its own step; an edge that does not end within a tenth of the step of its level is an error | slew_v_per_us (the slower edge), rise_v_per_us, fall_v_per_us, input_floor_v (where OUT stops following), rise_supply_peak_ua (the supply's peak on the rise) |
| quiescent | open loop, reset open, IN 0.15 V and then 0.3 V under VCM so that mn6 is off, OUT held at VCM by a source; the current that mp7 sources into it; an error where the two readings differ by more than 1 % or the current is not positive | output_quiescent_ua, open_supply_ua |
| offset | unity gain through the closed reset; without mismatch at every corner, and 30 mismatch samples at tt | offset_mv, signed |
| cds | .noise for the kT/C amplitude as in the ramp bench; reset released, no input, two samples 62.5 us apart | ktc_amplitude_uv, residual_uv, a magnitude |

The transients take a largest time step of 100 ns in the settle and cds benches, 5 ns in the
slew bench and the kit's own step in the ramp bench (benches/headstage/KIT/transient.sp: 100 ns
on SKY130, 20 ns on SG13G2). The slew bench sweeps VCM in 25 mV steps and then in 5 mV steps
over the first coarse step where OUT lags, which finds the level that one 5 mV sweep finds
(tests/test_benches.py), and the ramp bench reads each ramp from its own start level. These
steps were chosen against the earlier benches' figures (doc/saunter.md, CI budget).

The kT/C noise enters the ramp and cds benches as a trnoise source that steps every 1 us,
placed in series with the reset path between OUT and FB (benches/headstage/ktc_hold.sp), and held
once the reset opens. S1 itself is inside the cell, so this is the nearest place a bench can reach.
Every corner of the benches' sources sits between two trnoise steps, because ngspice stalls when a
source corner falls on the same instant as a step.

The amplitude is sized in each run from a .noise analysis of that run's own circuit, corner and
kit, in the same deck before the transient: noise from FB to IN from 1 Hz to 100 GHz at the
operating point, where RST is high and the reset closed, as the ktc bench reads it. The ramp bench
does it before its calibrations and again at the code it chose, the cds bench once; each prints
ktc_amplitude_uv. A run whose noise analysis gives no positive figure runs no transient and prints
no ramp or residual, only an error. The source holds FB on OUT through 1 ohm without noise, so that
the noise run sees the ktc bench's circuit: through the 1 kohm it used to have, the extracted cell
read 222 uV at tt against the ktc bench's 126 uV, because FB was cut off from OUT's load above about
160 MHz. Before this the amplitude was a fixed 104 uV, the ktc figure at tt on the schematic of the
first layout, on both kits.

| Check | Stand-in | Figure | By hand |
|---|---|---|---|
| amplitude at 0 C and 85 C, ramp and cds (tests/test_benches.py) | 50 Mohm switch arms, IN a virtual ground in the switch's band | within 5 % of sqrt(kT/C_F) at each temperature (the issue asks 20 %), ratio within 1 % of sqrt(358.15/273.15) | sqrt(kT/C_F), C_F = 0.6 pF: 79.3 uV at 0 C, 92.5 uV at 85 C |
| amplitude against the ktc bench | 100 ohm arms, the switch's band far past the loop's | within 1 % | the ktc bench's own figure |
| a noise run that fails (patches in tests/cases/benches) | default | an error and no ramp, trim code or residual printed | - |

On the extracted cell the amplitude is not kT/C_F alone: the OTA's noise in the reset loop adds to
the switches'. The sign-off run of this issue reads it at each corner (Results).

On the schematic the ramp bench picks a higher code than on the extracted cell, because the
schematic lacks the 25 fF of IN to FB wiring.

## Noise

The voltage noise rows are referred to VCM, the OTA's non-inverting input, at code 15. At a
lower code the units whose plates are on VCM also carry VCM to IN, so VCM's gain to OUT falls
short of the noise gain by C_off / C_sum (C_off on VCM, C_sum all the capacitance on IN). The
same noise then reads high by C_sum / (C_sum - C_off), 8 to 9 % at code 0. At code 15 no unit is
on VCM and the two gains agree. The noise itself does not depend on the code, as the current
noise into IN shows (0.117444 and 0.117443 pA at ss_hot for codes 0 and 15). The bench prints
the code-0 figure as input_noise_code0_nv (62.3 nV/rtHz at ss_hot against 56.96 at code 15, in the run under Results).

Contributions at ss_hot, input-referred, from the noise bench on the schematic at code 15
(`signoff sim signoff/headstage_sky130.toml noise --corner ss_hot --schematic` on the sizes of
commit a9f6635, read by scripts/noise_contributions.py, 56.62 and 106.98 nV/rtHz in all):

| Device | 10 kHz (nV/rtHz) | 1 kHz (nV/rtHz) |
|---|---|---|
| xmn4, mirror | 31.2 | 63.3 |
| xmn3, mirror diode | 26.9 | 55.3 |
| xmp1, pair (IN) | 25.9 | 42.2 |
| xmp2, pair (VCM) | 24.4 | 39.4 |
| xmp0, bias diode | 14.3 | 29.5 |
| xmp5, tail | 4.8 | 9.8 |
| xmn6, second stage | 3.5 | 8.9 |

The trim switches add under 1 nV/rtHz each.

The mirror leads at both frequencies, and its flicker noise is most of its share at 1 kHz. The
bias diode and the tail come next after the pair. Their noise reaches IN through the pair's gate
capacitance to the tail, which the integrator leaves unshorted. With the first hand sizes, a
one-off run of the same deck with IN on AC ground through 1 F gave 13 nV/rtHz for the bias diode
at 10 kHz. The search kept the mirror at the longest length it may take (20 um), and the in-band
rows were not its objectives, so they stay as they were. A filtered tail bias and a mirror longer
than the gm/ID tables reach are the levers left for them.

The in-band current noise is the input-referred noise of a current into IN, integrated from
1 Hz to 2.5 kHz (0.118 pA rms at ss_hot after extraction). By hand, a spectrum of a + b/f through
the two spot figures after extraction (57.12 and 107.93 nV/rtHz, so a = (48.3 nV)^2 and
b = 9.3e-12 V^2) on C_sum = 3.2 pF gives 2 pi C_sum sqrt(a f^3/3 + b f^2/2) = 0.129 pA at
2.5 kHz, 9 % above the bench, because the two-point fit overstates the flicker slope between
1 and 10 kHz. C_sum is 2 pF of electrode, 0.55 pF of fixed C_F and 0.25 pF of trim units at
ss_hot, 0.07 pF of wiring and about 0.3 pF of the pair's gate.

## Results

Sign-off run of commit 80e52c9 (`signoff run signoff/headstage_sky130.toml --out
build/signoff-main/sky`, extracted netlist with RC parasitics), the class-AB cell. DRC, LVS,
extraction, lock and rebuilt pass, and every binding row and project row is met at tt, ss_hot and
ff_cold. The skewed corners (sf, fs) are not characterised, and at fs and 85 C the cell does not
work (Open items).
The area is 63.3 um by 320.9 um (20317 um2; the class-A cell was 62.5 um by 272.2 um).
The run ends in SIGNOFF OPEN, because two planted faults survive and one cannot be judged by
signoff (Faults). Where a bench prints a figure for codes 0 and 15, the table gives the worse. The
class-A cell's figures are in the sizing table above (extracted column) and in the attempts below.
The output_quiescent row came with the quiescent bench after this run; its figures are from
`signoff sim signoff/headstage_sky130.toml quiescent -j 3` on the same extracted netlist. The
sign-off run of commit 9400825, which has the row, reads the same quiescent figures and ends in
SIGNOFF OPEN on the same faults; its other figures agree with this run's but for those that ride on
trnoise (the ramp rows within 0.001 mV, reset_kick within 0.02 mV, cds_residual within 0.1 uV).

| Row | Limit | tt | ss_hot | ff_cold | Hand estimate |
|---|---|---|---|---|---|
| supply_current (uA) | at most 4 | 3.733 | 3.737 | 3.733 | 3.75 (0.25 + 2.75 + 0.75) |
| dc_gain (dB) | at least 70 | 78.71 | 78.46 | 78.42 | 78.5 at tt |
| phase_margin (deg) | at least 55 | 98.7 | 101.7 | 93.6 | |
| input_noise (nV/rtHz) | at most 60 | 53.56 | 57.10 | 52.79 | 36 thermal at ss_hot |
| leakage at 27 C (pA) | at most 0.5 | 0.0037 | 0.0038 | 0.0037 | a floor, see below |
| ramp (mV) | 0.49479 to 0.54688 | 0.5168 | 0.5194 | 0.5245 | 0.52083 within 1.2 % |
| reset_phase_margin (deg) | at least 45 | 53.6 | 56.6 | 52.5 | |
| output_quiescent (uA) | 0.6 to 0.9 | 0.749 | 0.749 | 0.748 | 0.75 (3 x 0.25) |
| ramp_low (mV) | as ramp | 0.5164 | 0.5186 | 0.5242 | |
| ramp_high (mV) | as ramp | 0.5170 | 0.5200 | 0.5250 | |
| trim_code | 1 to 14 | 7 | 2 | 13 | 7, 2, 13 (C_F trim) |
| reset_settle (us), bottom and top | at most 20 | 6.29, 7.09 | 6.23, 7.69 | 6.27, 6.46 | |
| unity_gain_bandwidth (MHz), stretch | at least 1 | 2.81 | 2.46 | 2.78 | |
| slew_rate (V/us), stretch | at least 0.5 | 1.09 | 0.785 | 1.03 | I_tail/Cc = 1.5 |
| leakage_hot at 85 C (pA), stretch | at most 0.5 | 0.064 | 0.051 | 0.102 | |
| offset_sigma (mV), stretch | at most 1 | 1.22 (30 samples) | | | |
| cds_residual (uV), stretch | at most 100 | 0.4 | 4.9 | 0.1 | 6 at ss_hot from 0.06 pA over one period |
| systematic_offset (mV), stretch | -1 to 1 | -4.76 | -6.98 | -4.12 | |
| input_noise_1k (nV/rtHz), stretch | at most 100 | 106.7 | 107.9 | 108.0 | |
| inband_current_noise (pA), stretch | at most 0.1 | 0.110 | 0.118 | 0.107 | 0.129 at ss_hot (Noise) |
| reset_kick (mV), stretch | at most 60 | 41.2 | 41.1 | 41.0 | |
| reset_noise (uV), stretch | at most 300 | 109.7 | 126.8 | 90.1 | 83 from the switches at tt |

The slew bench's sweeps find the unity-gain loop following VCM from 0.705, 0.775 and 0.70 V up
(input_floor_v at tt, ss_hot and ff_cold) and, at ss_hot, up to 1.045 V (input_ceiling_v), so its
steps are 0.29, 0.15 and 0.3 V. The rise is the slower edge at every corner; the fall reads 16.5,
3.4 and 18.4 V/us, because mn6 pulls OUT down ahead of the electrode behind the closed switches.
The supply's peak on the rise is 8.9, 6.8 and 9.3 uA. The class-AB stage moved the reset-mode
margin from 48.2 to 53.6 deg at tt and the slew from 0.145 to 1.09 V/us there; the noise, offset,
ramp and leakage rows are those of the class-A cell within a few hundredths. The stretch rows with
misses are listed in signoff/pending, and the SKY130 re-size takes them up. The ramp and cds
figures vary slightly from run to run because trnoise does not repeat. Thirty samples give a sigma
to about 13 %, and the extracted netlist draws each finger anew.

The 27 C leakage figures are not measurements. The leak bench reads the current in the 1 Ohm
resistor that holds IN, and the round-off of a node near 0.9 V is about 1e-16 V (2^-53 of it), so
one step of the figure is about 0.1 fA. The figures above are 38 to 44 such steps, and the
schematic reads 0.2 fA, itself two steps. What they show is that the leakage at 27 C lies below
about 5 fA, a hundredth of the limit.

### Class-AB attempts

scripts/class_ab_attempts.py writes each attempt's schematic netlist to doc/class_ab/sky130A/ and
measures it with `saunter measure --netlist NETLIST --no-samples` at the three locked corners. The
table is the script's output at commit 80e52c9 (doc/class_ab/sky130A.md), with the current benches.
Each cell gives tt / ss_hot / ff_cold, on the schematic. The sign-off figures of the committed cell
are in the table above.

| Attempt | supply (uA) | phase_margin (deg) | reset_phase_margin (deg) | slew_rate (V/us) | reset_settle (us) | input_noise (nV/rtHz) |
|---|---|---|---|---|---|---|
| A0: class-A cell of commit 41a4ab4 | 3.732 / 3.736 / 3.732 | 108.2 / 103.1 / 107.7 | 55.7 / 57.6 / 57.3 | 0.165 / 0.157 / 0.173 | 8.76 / 9.33 / 7.89 | 53.12 / 56.62 / 52.36 |
| A1: fg held by two diode-connected pfet_01v8_lvt back to back, cb 3 units, Rz 22 um | 3.732 / 3.736 / 3.732 | 102.5 / 105.8 / 97.2 | 54.5 / 58.2 / 52.8 | 1.65 / 1.26 / 1.47 | 6.95 / 7.50 / 6.34 | 53.38 / 56.98 / 52.61 |
| A2: rb 72 um (0.5 Mohm at tt), cb 2 units, Rz 22 um | 3.732 / 3.736 / 3.732 | 94.0 / 96.6 / 89.2 | 60.8 / 62.5 / 59.1 | 0.896 / 0.561 / 0.761 | 7.23 / 8.11 / 6.52 | 53.12 / 56.62 / 52.36 |
| A3, committed: rb 288 um (2.1 Mohm), cb 2 units, Rz 22 um | 3.732 / 3.736 / 3.732 | 100.2 / 103.3 / 95.0 | 59.4 / 62.0 / 58.2 | 1.36 / 0.974 / 1.26 | 7.04 / 7.64 / 6.42 | 53.11 / 56.60 / 52.36 |

A0 slews at 0.16 V/us, the class-A load's current into OUT's load and Cc. A1 meets every row on
SKY130, but its DC point rests on leakage: the pseudo-resistor's off current against the
junctions on fg. On SG13G2 the same circuit left fg 0.19 V above IBIAS through mp7's gate leakage,
and the loop lost its margin there, so we rejected it for both kits. A2 shows the time constant at
work: with a quarter of rb the coupling decays within the edge, and the slew at ss_hot is 0.56
V/us, too little to keep after extraction. A3 is the committed cell. Before these runs, Rz at the
class-A cell's 38 um with the pseudo-resistor read 36 deg of reset-mode margin at tt, which is why
every attempt after A0 has Rz at 22 um.

### kT/C amplitude by corner

The amplitude that each run of the sign-off above sized:

| Corner | ramp, start code | ramp, chosen code | cds | ktc bench | sqrt(kT/C_F), C_F = 0.6 pF |
|---|---|---|---|---|---|
| tt, 27 C | 109.6 uV (code 7) | 109.6 uV (code 7) | 109.6 uV | 109.7 uV | 83.1 uV |
| ss_hot, 85 C | 126.7 uV (code 7) | 130.4 uV (code 2) | 126.7 uV | 126.8 uV | 92.5 uV |
| ff_cold, 0 C | 90.1 uV (code 7) | 89.0 uV (code 13) | 90.1 uV | 90.1 uV | 79.3 uV |

At the start code the ramp and cds benches read the ktc bench's figure within 0.1 %, as the
stand-in test asks. The extracted cell reads 1.1 to 1.4 times kT/C_F, the OTA's own noise in the
reset loop on top of the switches'. The class-A cell read 126.2, 144.6 and 101.0 uV at the start
code (sign-off run of commit 3d15bf0).

### Reset at 10 % low supply

These runs are of the class-A cell and were not repeated on the class-AB cell. The settle bench
keeps 0.25 V between the top park level and VDD, so at 1.62 V it starts from
0.25 V and from 1.37 V. These runs are the first part of the crossing study (`signoff sim
signoff/headstage_sky130.toml settle --corner CORNER --at vdd=1.62`, on the extracted netlist of
the sizes of commit a9f6635):

| Corner | From the bottom (us) | From the top (us) |
|---|---|---|
| ss_hot at 1.62 V | 10.82 | 10.65 |
| ff_cold at 1.62 V | 8.93 | 8.48 |

### Faults

signoff plants each fault on a copy of the project and rebuilds what it patches. The figures are
from the sign-off run of commit 80e52c9 but where a run is named.

| Fault | Must fail | Result |
|---|---|---|
| cf_shorted: a met4 bar joins IN to FB across C_F | lvs | caught: the ports IN and FB are shorted |
| cf_shorted_ramp: the same layout | spec:ramp | not judged: signoff cannot extract a cell whose IN and FB ports are one net, so the row has no value ('tool:' row in signoff/pending) |
| cf_shorted_own_ramp: the same layout | make ramp-check | caught: ramp_mv = 0 on Magic's own flat extraction, where the short is kept as a 0 V source between the two ports |
| pair_width_halved: pair W from 8 to 4 um | spec:input_noise | survives: 59.13 nV/rtHz at ss_hot (55.06 at tt, 53.86 at ff_cold), against 57.10 without the fault |
| reset_switch_wide: T-switch W from 0.42 to 4.2 um | spec:leakage | survives: 2.9 to 3.4 fA at 27 C against 3.7 to 3.8 fA without the fault, at the bench's resolution |
| model_cf_doubled: the Verilog-A model's C_F doubled | spec:model_ramp_error | caught: 49.99 to 50.04 % (sign-off run of commit a3ed7ee) |

The halved pair survives because the pair runs near weak inversion, where gm hardly depends on
W, and the mirror leads the noise. The wide switch survives as the plan predicted (0.65 to 4.3
fA for the switch alone), because S1 sits in its isolated p-well at VCM. On the clean layout the
own ramp check reads 0.5171 mV at tt, against 0.5168 mV from signoff's extraction.

Hand estimates, from the operating points of the schematic at each corner:

- Gain is gm1/(gds2 + gds4) times gm6/(gds6 + gds7). At tt that is 26.1 uS / 0.616 uS = 42.3
  and 14.0 uS / 70 nS = 200, so 78.5 dB. These operating points are those of the first hand
  sizes, whose second stage had two fingers at the same 0.75 uA; in weak inversion its gm
  hardly moves with the finger count, and the search's winner reads 78.7 dB.
- In the integrator the feedback factor is C_F/(C_F + 2 pF + Cgg1) = 0.6/2.865 = 0.21, and
  gm1/(2 pi Cc) = 2.25 MHz with Cc = 1.85 pF, so the loop crosses near 0.47 MHz. The second pole
  is gm6/(2 pi 1.5 pF) = 1.5 MHz and the nulling resistor puts a left-half-plane zero at
  1/(2 pi Cc (Rz - 1/gm6)) = 0.41 MHz with Rz = 280 kohm (2582 ohm/sq from the gm/ID passives
  table), so the margin is 90 - 18 + 49 = 121 deg against 112.5 deg measured at code 0 (crossing
  at 483 kHz) and 101.9 deg at code 15, where the feedback factor is larger.
- The pair's thermal noise at ss and 85 C is sqrt(2 * 4kT * 0.65 / gm1) = 32 nV/rtHz with
  gm1 = 24.5 uS, and the mirror adds sqrt(2 * 4kT * (2/3) * gm3) / gm1 = 15 nV/rtHz, so 36 nV/rtHz
  of thermal noise. The mirror's thermal noise in the kit's model is well above the long-channel
  2/3, and flicker noise of the mirror and the pair and the bias diode make up the rest (Noise).

## Crossing study

The study below was run on the class-A cell (commit d806029) and has not been run on the
class-AB cell. On its schematic, `saunter measure --crossing --bench loop --bench slew` at commit
9400825 gives the figures that signoff/pending quotes for the crossing rows.

Outside CI, every deck bench of signoff/headstage_sky130.toml ran once on the extracted cell at the
four crossings that the specification's ranges allow beyond the locked corners (doc/saunter.md,
Crossing study): ss at 0 C, ff at 85 C and 1.62 V, ss with low passives at 85 C and ff with high
passives at 0 C. saunter's own evaluation ran them with two workers and one thread a run, on
signoff's extraction of the layout, without mismatch samples. The model bench ran beside them with
the model's parameters taken from each crossing's own figures. The table is doc/crossing/sky130A.md,
made by `python scripts/crossing_study.py --kit sky130A` at commit d806029.

| Row | Limit | Unit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | Worst | Verdict |
|---|---|---|---|---|---|---|---|---|
| supply_current | at most 4 | uA | 3.724 | 3.744 | 3.737 | 3.733 | 3.744 | met |
| dc_gain | at least 70 | dB | 79.62 | 76.79 | 78.46 | 78.42 | 76.79 | met |
| phase_margin | at least 55 | deg | 98.97 | 105.4 | 94.33 | 88.28 | 88.28 | met |
| input_noise | at most 60 | nV/rtHz | 51.71 | 65.8 | 57.5 | 52.49 | 65.8 | missed |
| leakage | at most 0.5 | pA | 0.003886 | 0.003553 | 0.003886 | 0.003553 | 0.003886 | met |
| ramp | at least 0.49479, at most 0.54688 | mV | 0.5167 | 0.5274 | 0.5301 | 0.5136 | 0.5301 | met |
| unity_gain_bandwidth | at least 1 | MHz | 3.79 | 2.611 | 2.329 | 4.046 | 2.329 | met (stretch) |
| slew_rate | at least 0.5 | V/us | 0.1514 | 0.1317 | 0.1434 | 0.1388 | 0.1317 | missed (stretch) |
| leakage_hot | at most 0.5 | pA | 0.05052 | 0.1019 | 0.05052 | 0.1023 | 0.1023 | met (stretch) |
| cds_residual | at most 100 | uV | 0.5 | 10.4 | 6.2 | 0.2 | 10.4 | met (stretch) |
| project reset_phase_margin | at least 45 | deg | 66.17 | 59.75 | 47.19 | 42.31 | 42.31 | missed |
| project ramp_low | at least 0.49479, at most 0.54688 | mV | 0.5164 | 0.5266 | 0.5295 | 0.5134 | 0.5295 | met |
| project ramp_high | at least 0.49479, at most 0.54688 | mV | 0.517 | 0.492 | 0.53 | 0.514 | 0.492 | missed |
| project trim_code | at least 1, at most 14 | code | 7 | 7 | 13 | 2 | 2 | met |
| project reset_settle | at most 20 | us | 10.34 | 8.255 | 7.661 | 10.18 | 10.34 | met |
| project systematic_offset | at least -1, at most 1 | mV | -3.165 | -12.53 | -6.976 | -4.118 | -12.53 | missed (stretch) |
| project input_noise_1k | at most 100 | nV/rtHz | 106.1 | 126.4 | 108.7 | 107.3 | 126.4 | missed (stretch) |
| project inband_current_noise | at most 0.1 | pA | 0.1089 | 0.1464 | 0.1102 | 0.115 | 0.1464 | missed (stretch) |
| project reset_kick | at most 60 | mV | 25.52 | 26 | 31.27 | 37.05 | 37.05 | met (stretch) |
| project reset_noise | at most 300 | uV | 171.9 | 117.9 | 126.7 | 118.8 | 171.9 | met (stretch) |
| project model_ramp_error | at most 2 | % | 0.116 | 0.1327 | 0.07544 | 0.01949 | 0.1327 | met |

OUT lay inside the declared swing (0.2 to 1.6 V) at the operating point of the op, ac, ktc, leak,
offset, loop and noise benches at every crossing, the low-supply one included.

Three rows that gate at the locked corners miss at a crossing. Each is listed in signoff/pending;
none is mended here, because the parts that would mend them are the next work on this cell.

- input_noise reads 65.8 nV/rtHz at ff_hot_low against 60. The bias diode xmp0 gives 35 nV/rtHz
  of it there against 12 at tt, the mirror xmn4 37 and the mirror diode xmn3 20
  (scripts/noise_contributions.py on the crossing's noise log). At ff and 85 C the LVT pair's
  source-gate voltage falls to 0.14 V while the 20 um mirror diode holds 0.93 V, so the pair
  device on the diode side has 0.107 V across it against a saturation voltage of 0.057 V. The
  pair is then unbalanced (the systematic offset is -12.5 mV there) and the tail's noise, the bias
  diode's mirrored eleven times, no longer cancels at the mirror. A one-off operating point of the
  schematic (saunter's kit header, not kept) gives the same 0.107 V at 1.8 V and 85 C, so the low
  supply is not the cause. The mirror's headroom is also why the systematic offset misses at
  every corner, which the SKY130 re-size takes up.
- reset_phase_margin reads 42.3 deg at ff_high_rc against 45, and 47.2 at ss_low_rc. Rz is a
  poly resistor and Cc a MIM capacitor, which move against the second stage's gm2. On the
  schematic (a one-off batch of `saunter.evaluate` on the loop bench, not kept) the 38 um Rz
  already balances the two passive crossings, 52.4 and 52.1 deg; 30 um gives 59.9 and 45.0, and
  11 Cc units 53.4 and 57.0. Extraction takes another 5 to 10 deg. The class-AB stage kept a poly
  Rz, so a nulling resistor that tracks 1/gm2 is still the mend.
- ramp_high reads 0.492 mV at ff_hot_low against 0.49479. The bench parks OUT 50 mV under the
  declared top of the swing, at 1.55 V, which is 70 mV under the 1.62 V supply, and the
  second-stage load leaves saturation there. The swing is declared for the nominal supply; the
  settle bench already keeps 0.25 V under VDD.

The stretch rows that miss at the locked corners miss at the crossings too, worst at ff_hot_low
for the same reason as the input noise.

## Views

Three views go with the layout to a user who places the headstage in a larger chip: an xschem
symbol, a LEF abstract per kit and a Verilog-A model. All three are built by `make views`, which
`make check` runs before the tests.

### Symbol

![headstage symbol](../views/headstage/headstage_symbol.png)

views/headstage/headstage.sym is one symbol for both kits. Its pins are the cell's ports in their
order, TRIM[3:0] is a bus that netlists as TRIM[3] to TRIM[0], and VDD and VSS carry
`supply=true`. The symbol netlists to an instance line only (`x1 ... headstage`), so the kit's
netlist comes from the schematic that places it. The picture above is drawn from the .sym file by
scripts/symbol_png.py (`make symbol-png`), because xschem's own PNG export needs an X display.

views/headstage/headstage_tb.sch places the symbol with 2 pF at IN, 1 pF at OUT, FB joined to OUT,
the slow RST edge of the ramp bench and a current into IN from 17.5 us. Three tcl variables
(headstage_vdd, headstage_operating and headstage_netlist) choose the kit. A first run with
100 pA picks the trim code by ratio, as the ramp bench does, and a second run at that code with
5 pA gives the ramp over 25 to 87.5 us. `make symbol-bench` (scripts/xschem_bench.py) netlists
it with `xschem -n -s -q -x`, puts the kit's tt models in front, runs ngspice on the rendered
netlist, and fails unless the ramp is within 5 % of I*T/C_F. It also fails when the symbol's pin
names, in order, differ from the `.subckt` line, because xschem writes the same netlist for a
renamed pin and exits 0 for a missing symbol. tests/test_symbol.py holds it to copies of the
symbol with FB removed or renamed.

| Kit | Code the testbench picks | Ramp at tt (mV) |
|---|---|---|
| sky130A | 9 | 0.5229 |
| ihp-sg13g2 | 8 | 0.5173 |

These come from `make views` at commit a3ed7ee. The schematic picks code 9 where the extracted
cell picks 7, because the layout's wiring from IN to FB adds to C_F.

### LEF

layout/sky130/lef.tcl has Magic read the .mag files of the built layout and write
build/views/sky130A/headstage.lef with the port classes of layout/lef_write.tcl. The file is the
same on every build, so it is committed as views/headstage/sky130A/headstage.lef and a
[[rebuilt]] entry compares it with the one built in CI. The configuration names the built file,
and signoff's lef check passes (13 pins, no metal outside a PIN or OBS, size as the layout).

| Item | Value |
|---|---|
| MACRO | headstage, CLASS BLOCK |
| SIZE | 63.32 by 320.87 um |
| VDD, VSS | INOUT, USE POWER and GROUND, li1 to met2, VDD with its n-well |
| IN, FB, OUT | IN and FB INOUT, OUT OUTPUT, USE ANALOG, li1 to met4 |
| VCM, IBIAS | INPUT, USE ANALOG, li1 to met2 |
| RST, RSTB, TRIM[3:0] | INPUT, USE SIGNAL, li1 to met2 |
| OBS | nwell, li1, met1 to met4 |

Each PIN holds all the metal of its net, which is Magic's default, so a router may land anywhere
on it.

### Verilog-A model

views/headstage/headstage.va is a behavioural model of the cell (module headstage_model) for
fast system simulation. It has the cell's ports in the same order, with the trim bits named trim3
to trim0. It holds:

| Part | Behaviour | Parameters |
|---|---|---|
| C_F | cf_zero + code * cf_lsb between IN and FB, the code read from the four TRIM bits against VDD/2 | cf_zero, cf_lsb |
| OTA | one pole, inverting from IN to OUT about VCM | gain, ugbw |
| output | OUT through 1 kohm, held inside swing_low to swing_high above VSS by a soft limiter on the gain stage | swing_low, swing_high, rout, knee |
| reset | 10 kohm between IN and FB while RST is above VDD/2 (RSTB is not used) | ron, rst_width |
| supply | a fixed VDD current, and IBIAS tied to VDD through 2.8 Mohm | supply, rbias |

The limiter on the gain stage matters. A first version clamped only OUT, and in a deck with the
extracted cell ngspice fell back to its transient operating point, which left the model's
internal node wound up far past the bottom of the swing. OUT then sat at swing_low for the whole
ramp (design review, finding 30).

`saunter model-params` (`make model-params`) writes the parameters of each locked corner to
views/headstage/KIT/model.toml from signoff's spec/values.csv of a whole sign-off run. C_F at the
chosen code is I*T over the extracted ramp, and the step per code is trim_step of the operating
point, scaled with that C_F, because the whole MIM array follows the corner. Gain and ugbw are
the ac bench's, supply is the op bench's less IBIAS, and the swing is the declared one. A figure
that is missing, not a number, or from the schematic refuses the file.

| Corner | Code | Ramp (mV) | cf_zero (fF) | cf_lsb (fF) | Gain (dB) | ugbw (MHz) | Supply (uA) |
|---|---|---|---|---|---|---|---|
| tt | 7 | 0.5166 | 506.8 | 14.02 | 78.71 | 3.359 | 3.483 |
| ss_hot | 2 | 0.5191 | 570.5 | 15.78 | 78.45 | 2.849 | 3.487 |
| ff_cold | 13 | 0.5243 | 438.4 | 12.12 | 78.40 | 3.439 | 3.483 |

The committed file comes from the sign-off run of commit a3ed7ee (values.csv of
`signoff run signoff/headstage_sky130.toml`), written by `saunter model-params --commit a3ed7ee`.

`make model` compiles the model with OpenVAF to build/views/headstage.osdi. The model bench is a
command bench (`saunter model-bench`), which signoff runs at each corner with its header and
extracted netlist. It places the extracted cell and the model side by side at the corner's code,
with 2 pF at IN, 1 pF at OUT and FB joined to OUT, starts 5 pA at 17.5 us and reads each ramp from
25 to 87.5 us. The project row model_ramp_error is the difference of the two ramps in percent of
the cell's, at most 2 %. saunter measure does not run this bench and lists the row as judged by
signoff alone.

| Corner | Code | Cell (mV) | Model (mV) | model_ramp_error (%) | Ramp bench (mV) |
|---|---|---|---|---|---|
| tt | 7 | 0.5170 | 0.5164 | 0.12 | 0.5166 |
| ss_hot | 2 | 0.5189 | 0.5188 | 0.02 | 0.5191 |
| ff_cold | 13 | 0.5245 | 0.5240 | 0.10 | 0.5243 |

These are from the same run of commit a3ed7ee, in which the parameter file already held the
committed values. The model reads a little under I*T/C_F because of its finite gain, by about
(1 + 2 pF / C_F) / gain, or 0.05 %. The cell's ramp in the model bench differs from the ramp bench's because the two decks
differ (FB joined to OUT here, through the kT/C source there). On SG13G2 that difference reaches
1.3 % (design review, finding 33).

tests/test_model.py runs the model alone and holds its ramp within 1 % of I*T/C_F with the C_F
of its parameter file at codes 0, 7 and 8, and its open-loop gain and unity-gain frequency to the
parameters. The planted fault model_cf_doubled (tests/faults/model_cf_doubled.patch) doubles the
model's C_F on a copy, and signoff must see spec:model_ramp_error fail.

## Open items

The offset spread, the systematic offset and the two in-band noise rows miss their stretch rows;
the slew rate meets its row with the class-AB stage. Two planted faults survive and the ramp half
of the C_F short is a 'tool:' row. The unity-gain loop follows VCM only from 0.70 to 0.78 V up, so
the slew bench's step is narrower than 0.6 V (Class-AB output stage). At the crossings, input_noise
misses at ff_hot_low, reset_phase_margin at ff_high_rc and ramp_high at 1.62 V on the class-A cell
(Crossing study). These and every part of the plan not built yet are listed in
signoff/pending.

The skewed corners (sf, fs) are not characterised. At fs and 85 C the IN-side pair device has no
drain-source voltage left against the mirror diode, the same headroom that sets the input floor
(The slew bench and the input range), and the cell does not work. The op bench's deck, run outside
CI on the schematic of commit 339d4f3 with the kit's fs models at 85 C, leaves IN at 0.25 V and OUT
at 0.19 V with VCM at 0.9 V. The requirements name no skewed corner.
