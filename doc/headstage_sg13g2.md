# Integrating headstage, SG13G2

The headstage integrates the channel current on a 0.6 pF feedback capacitor C_F, so 5 pA over
one 62.5 us period of the 16 kHz clock moves the output by I*T/C_F = 0.52083 mV. This is the
SG13G2 version of the SKY130 headstage (doc/headstage.md), on ihp-sg13g2 at 1.2 V. It has the
same topology, rendered from the same template, designs/headstage/headstage.sp.j2: a two-stage
Miller OTA with a PMOS input pair and a class-AB output stage, a four-bit binary trim of C_F and a
T-switch reset across C_F.
The differentiator downstream takes the difference of samples one period apart, so the reset
pedestal and its kT/C noise cancel.

The sizes in designs/headstage/ihp-sg13g2/sizes.toml are the seed of designs/headstage/hand.py,
worked out from the budget in designs/headstage/ihp-sg13g2/budget.toml and the gm/ID tables
(doc/saunter.md). The budget's choices were made by hand first, from single-device sweeps of the
kit and from the benches at ss and 85 C, where the noise is worst. That hand sizing (commit daaf970)
had the same devices as the seed and another C_F: 9.25x9.25 um fixed units and a 2.75x2.75 um trim
unit. The seed's trim rule, with the wiring of the extracted layout in the budget, now gives 9.29
and 2.50 um. The cell is laid out in KLayout from the same sizes (Layout), and every binding row
is met after extraction at the three locked corners (Results), every stretch row as well. The
class-AB output stage is described in doc/headstage.md (Class-AB output stage).

## Circuit

| Instance | Device | Size (W/L in um, fingers) | Job |
|---|---|---|---|
| xmp0 | sg13_lv_pmos | 1/8, 1 | bias diode on IBIAS |
| xmp5 | sg13_lv_pmos | 1/8, 9 | tail, 2.25 uA |
| xmp1, xmp2 | sg13_hv_pmos | 5/1, 24 each | input pair (IN on the diode side), own n-well at `tail` |
| xmn3, xmn4 | sg13_lv_nmos | 1/20, 1 | mirror load |
| xmn6 | sg13_hv_nmos | 1/2, 33 | second stage, class-AB pull-down |
| xmp7 | sg13_lv_pmos | 1/8, 5 | class-AB pull-up, gate on fg, 1.25 uA at rest |
| xcb | cap_cmim | 10 units of 10x10 | couples x1 to fg, 1.52 pF at tt, top plate on fg |
| xrb | rhigh | 0.5/612, drawn in 17 pieces | holds fg at IBIAS's voltage, 1.98 Mohm at tt (1.58 to 2.16 Mohm over the corners) |
| xrz | rhigh | 0.5/38 | nulling resistor, 123 kohm at tt (99 to 135 kohm over the corners) |
| xcc | cap_cmim | 20 units of 10x10 | Miller capacitor, 3.03 pF at tt |
| xcf | cap_cmim | 4 units of 9.29x9.29 | fixed part of C_F, 524 fF at tt, top plate on IN |
| xct0 to xct3 | cap_cmim | 1, 2, 4 and 8 units of 2.50x2.50 | binary trim of C_F, 9.8 fF a unit at tt, top plates on IN |
| xmtf*, xmtc* | sg13_lv_nmos and sg13_lv_pmos | 0.3/0.13 | transmission gates, a unit's plate to FB or to VCM |
| xmti* | sg13_lv_nmos and sg13_lv_pmos | 0.3/0.13 | inverters, TRIM[k] to its complement |
| xms1 | sg13_hv_nmos | 0.3/0.45 | reset switch S1 on IN, body at VSS |
| xms2, xms3 | sg13_lv_nmos | 0.3/0.13 | reset switches S2 (FB side) and S3 (middle node to VCM) |
| xms2p | sg13_lv_pmos | 0.3/0.13 | pfet half of S2, gate on RSTB |

Finger widths are fixed per device class, as in the gm/ID tables: 5.0 um for sg13_hv_pmos and
1.0 um for sg13_lv_nmos, sg13_lv_pmos and sg13_hv_nmos. Only the switches are narrower. The pair
has a multiple of four fingers for a common-centroid layout. Capacitors and the bias are kit
devices, and no ideal element is in the cell.

S1 is the only device that differs from S2 and S3, so the template takes S1 from the role
`[switch_in]` where sizes.toml has one and from `[switch]` otherwise. The SKY130 netlist renders
as before.

## Design choices

### Nothing thin on IN

Every gate on the summing node must be thick oxide. The SG13G2 starting notes measured about
3.8 pA of gate current for a 20/2 um sg13_lv_pmos at 1 uA and tt, and 105 pA for 100/10 um,
against the 0.5 pA leakage row, while sg13_hv_pmos and sg13_hv_nmos show below 0.001 fA. The pair
is therefore sg13_hv_pmos, and S1, whose drain is on IN, is sg13_hv_nmos. A test
(tests/test_design.py) fails when any device with a drain, gate or source on IN is not a
thick-oxide one.

A PMOS pair keeps the topology of the SKY130 headstage and lets VCM sit low. An hv NMOS pair
would need a common mode of 0.63 to 0.78 V, a PMOS mirror and a PMOS second stage, and the
sketches of the starting notes gave it no better noise (51.5 against 53.6 nV/rtHz).

### Input pair

The pair runs in weak inversion, at a gm/ID of 19.5 (gm = 21.7 uS a side) at ss and 85 C and
23.7 at tt. We took L = 1 um with 24 fingers (120/1 um) over the 100/2 um of the starting notes.
With the same tail current, the noise bench at ss_hot read 48.8 nV/rtHz for 120/1 against
52.6 for 100/2 and 53.9 for 160/2. The longer and wider pairs add gate capacitance, through which
the tail's noise and the model's induced gate noise reach IN. The short pair also needs 47 mV
less source-gate voltage (0.532 against 0.579 V at 1.25 uA and ss_hot for 20 fingers), which
goes to the tail's headroom.

### VCM and the swing

VCM is 0.3 V and the declared swing is 0.2 to 0.9 V. The pair's source sits one source-gate
voltage above VCM (0.82 to 0.86 V over the corners), so the tail's drain-source margin falls one
for one as VCM rises. At VCM = 0.3 V the tail keeps 137 to 164 mV above its saturation voltage
(headroom bench). The gain with OUT at VCM hardly depends on VCM, because the thick-oxide second
stage keeps its output resistance down to a low drain voltage. A saunter batch over VCM (noise, ac
and loop benches, with operating.vcm as the candidates' variable) on an earlier step of the sizing,
with the 100/2 um pair and a 2.5 uA tail, gave:

| VCM (V) | dc_gain at ss_hot (dB) | input_noise at ss_hot (nV/rtHz) | reset_phase_margin at ff_cold (deg) |
|---|---|---|---|
| 0.20 | 82.8 | 53.7 | 52 |
| 0.25 | 86.6 | 52.7 | 52 |
| 0.30 | 88.4 | 52.6 | 53 |
| 0.35 | 89.6 | 52.6 | 55 |
| 0.40 | 90.4 | 52.6 | 58 |

So VCM is set by headroom alone. OUT starts at VCM after every reset, and the bottom of the
swing is set by the second stage, which keeps 71 mV of margin at 0.2 V at ss_hot. VCM = 0.3 V
leaves 0.1 V below VCM, about 190 periods of a 5 pA ramp (12 ms) before a reset, and 0.6 V above.
A higher VCM would trade tail headroom for that range, and the tail has none to spare outside the
locked corners (see Misses).

### Reset switches

S1 is a thick-oxide sg13_hv_nmos of 0.3/0.45 um. With the reset open, S1 sees only the OTA offset
across it, so its leakage onto IN is set by its junction and its gate. A device run with the
source at VCM, the drain 1 mV above it, the gate at 0 V and the body at VSS gave, in fA:

| Switch (W/L um) | VCM (V) | tt 27 C | tt 85 C | ff 27 C | ff 85 C |
|---|---|---|---|---|---|
| sg13_lv_nmos 0.3/0.13 | 0.3 | 4.8 | 17.0 | 21.8 | 47.4 |
| sg13_lv_nmos 0.3/0.13 | 0.6 | 28.7 | 62.7 | 122.5 | 219.3 |
| sg13_lv_nmos 3.0/0.13 | 0.6 | 270.6 | 559.7 | 1156 | 2034 |
| sg13_hv_nmos 0.3/0.45 | 0.3 | 0.059 | 0.67 | 0.061 | 0.68 |
| sg13_hv_nmos 3.0/0.45 | 0.3 | 0.56 | 4.5 | 0.59 | 4.7 |

The thin-oxide switch leaks almost wholly by tunnelling from its drain to its gate (the model's
igd is 21.6 of the 21.8 fA at ff and 27 C), so its leakage grows with VCM, and a tenfold wider
one at VCM 0.6 V exceeds the 0.5 pA row at ff (1.16 pA). The thick-oxide switch is 350 times
lower at ff and 27 C. It needs about 0.6 V of gate drive, which it has with its gate at 1.2 V
and its channel at VCM. It closes the reset within 7.9 us at ss_hot (settle bench).

S1's body is VSS. The kit's isolated p-well would let the body sit at VCM as on SKY130, but the
starting notes measured more leakage there (12.6 fA at 27 C and 441 fA at 85 C for an lv_nmos),
and the thick-oxide switch already leaks below 1 fA from the substrate.

S2 and S3 are thin-oxide. They do not touch IN, and S2 must conduct with FB anywhere in the
swing. Thick-oxide devices need 0.6 to 0.7 V of gate drive, so a thick-oxide transmission gate
would barely conduct with FB near the middle of a 1.2 V supply, where each half has about
0.6 V. The thin-oxide S2 conducts through its nfet near the bottom and through its pfet near
the top.

### Mirror and second stage

The mirror is sg13_lv_nmos 1/20 um, one finger a side, at a gm/ID of 4.5 at ss_hot. Its flicker
current noise falls with the square of the length at a given current, and a low gm/ID keeps its
thermal share small. In a single-device run at 1.25 uA and ss_hot, one device gave about 550 fA/rtHz
of drain noise at 10 kHz at L = 10 um and 360 fA/rtHz at L = 20 um, which the pair's 21.7 uS turns
into 25 and 17 nV/rtHz. Its gate-source voltage (0.62 V at ss_hot) is the drain voltage of the
pair's IN side, which then keeps 76 mV of margin at ss_hot, the least of the pair.

The second stage is sg13_hv_nmos 1/2 um with 33 fingers at 1.25 uA (20 at 0.75 uA in the
class-A cell, the same current density). At a drain voltage of 0.3 V
its intrinsic gain is about 150, against 22 to 40 for sg13_lv_nmos at L = 1 to 4 um. Its
gate-source voltage (0.54 to 0.56 V) is close to the mirror's, so both mirror devices see nearly
the same drain voltage and the systematic offset stays within 0.54 mV.

### Bias and currents

| Branch | Current | Reason |
|---|---|---|
| Reference | 0.25 uA | IBIAS itself, as on SKY130 |
| Input pair tail | 2.25 uA | 1.12 uA a side gives 50.8 nV/rtHz at ss_hot, 15 % under the row |
| Output stage | 1.25 uA | the class-AB stage's resting current, for the reset loop's gm (doc/headstage.md, Class-AB output stage) |
| Total | 3.74 uA | 0.26 uA under the 4 uA row |

The bias devices are sg13_lv_pmos at L = 8 um. The bias diode's noise is mirrored nine times into
the tail and reaches IN through the pair's gate capacitance. At L = 4 um it gave 19.3 nV/rtHz at
10 kHz and at L = 8 um 13.2 (with a 2.5 uA tail and the 100/2 pair), and 9.1 in the final design.
The longer tail needs about 0.2 V of drain-source voltage, which the headroom above leaves.

With 2.5 uA in the tail and 1.0 uA in the second stage (3.74 uA), the noise read 48.8 nV/rtHz at
ss_hot, and with the reference at 0.2 uA (3.0 uA) it read 53.5 with the in-band current noise at
its 0.1 pA bound. We kept the middle point, which meets the noise row with 15 % to spare.

Cc and Rz are set by the reset mode, where the feedback factor is near 1 and OUT carries about
3.5 pF. In the class-A cell (0.75 uA, Cc 16 units, Rz 60 um) the integrator's loop crossed over at
291 to 651 kHz with 103 to 113 deg of margin, and the reset-closed loop at 1.06 to 1.80 MHz with
52.8 to 64.2 deg. The class-AB stage, its 1.25 uA, Cc of 20 units and Rz of 38 um are worked out
in doc/headstage.md (Class-AB output stage), and its attempts are below (Class-AB attempts).

## C_F trim

The kit's cap_cmim has 1.5 fF/um2 at tt and 10 % more or less at the wcs and bcs passive corners,
plus 0.04 fF/um of perimeter. The seed takes the smallest trim unit that keeps 1.5 codes spare
at both ends over the corners, with a fixed part that centres the range, as on SKY130. The budget
counts the layout's wiring as well: 5 fF from IN to FB, and 0.4 fF from IN to the plate of each
trim unit. These are the coupling capacitances of signoff's extraction of the first layout (4.99 fF,
and 3.25 fF for the eight units of bit 3). The fixed part of C_F is then four 9.29x9.29 um units,
524 fF at tt, and a trim unit is 2.50x2.50 um, 10.2 fF with its wiring. One step is 1.70 % of C_F
at code 7, so a trimmed ramp lies within 0.85 % of I*T/C_F by rounding.

| Corner | cap_cmim | Code by hand | trim_exact of the ramp bench, extracted | Code chosen |
|---|---|---|---|---|
| tt | typ | 7.00 | 6.91 | 7 |
| ss_hot | wcs, +10 % | 1.74 | 1.70 | 2 |
| ff_cold | bcs, -10 % | 13.32 | 13.30 | 13 |

The code by hand is (0.6 pF - wiring - C_fixed) / C_unit with the corner's capacitances from the
gm/ID passives table (`python3 designs/headstage/hand.py --kit ihp-sg13g2 --explain`). The bench's
figures come from the sign-off run under Results. The first layout, drawn from sizes that counted
no wiring, chose codes 6, 1 and 12 after extraction (trim_exact 1.13 at ss_hot), one code from the
end of the range. The trim procedure is the one of doc/headstage.md, with 1.70 % in place of
2.32 %.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| IN | inout | summing node (electrode) |
| VCM | input | command voltage, 0.3 V, the OTA's non-inverting input and the T-switch's reference |
| OUT | output | OTA output, declared swing 0.2 to 0.9 V |
| FB | inout | feedback side of C_F and S2; joined to OUT at the next level |
| RST, RSTB | input | reset phase and its complement, full-swing levels |
| IBIAS | input | reference current, 0.25 uA drawn out of the pin (the diode connects it to VDD, and the pin sits near 0.62 to 0.71 V) |
| TRIM[3:0] | input | C_F trim code, static, full-swing levels |

The port rules of the SKY130 headstage hold unchanged: RST and RSTB never overlap, RST rises
slowly (2 us time constant in the benches), and the differentiator discards the one difference
that spans a reset.

## Layout

![SG13G2 headstage floorplan, turned 90 deg with the top of the cell on the left](headstage_sg13g2_floorplan.png)

layout/sg13g2/headstage.py draws the cell in KLayout's Python from sizes.toml, with the kit's own
PCells (nmos, pmos, nmosHV, pmosHV, rhigh and cmim of sg13g2_pycell_lib) for every device. The
wiring is our own: Metal1 stubs from each finger to Metal2 rails along its block, and a vertical
Metal3 trunk for every net that reaches more than one rail. The blocks are stacked as on SKY130,
from the trim switches at the top to Cc at the bottom. Most trunks run west of the blocks, with IN
on the track next to them. RST, RSTB and the trim controls run east, so they never cross IN.
`make layout-sg13g2` builds build/layout/ihp-sg13g2/headstage.gds in about a second.

| Block, top to bottom | Devices | Frame |
|---|---|---|
| trim pfets | 12 sg13_lv_pmos, an inverter and two gates a bit | n-well with VDD taps |
| trim nfets | 12 sg13_lv_nmos | VSS taps |
| C_F | 4 fixed units in a 2x2 array, then 8, 4, 2 and 1 trim units in columns | one TopMetal1 sheet over every top plate (IN), a Metal5 strap a bottom net |
| S2 and S3 | sg13_lv_nmos | VSS taps |
| S1 | sg13_hv_nmos | its own block of thick oxide, VSS taps |
| S2's pfet | sg13_lv_pmos | n-well with VDD taps |
| input pair | 2 rows of 26 sg13_hv_pmos, ABBA with a dummy at each end | n-well at `tail` inside an n-tap guard ring |
| tail, bias, class-AB pull-up | sg13_lv_pmos | n-well with VDD taps |
| mirror | 2 sg13_lv_nmos of L = 20 um | VSS taps |
| second stage | 33 sg13_hv_nmos | thick oxide, VSS taps |
| Rz | one rhigh piece of 38 um | VSS taps |
| Cc | 20 units of 10x10 um in columns | TopMetal1 sheet (z), Metal5 strap (OUT) |
| rb | 17 rhigh pieces of 36 um in series, IBIAS to fg | VSS taps |
| cb | 10 units of 10x10 um | TopMetal1 sheet (fg), Metal5 strap (x1) |

The cell is 85.04 um by 350.32 um (the LEF's size; 29791 um2, signoff's figure in the sign-off run of commit 80e52c9); the class-A cell was 75.26 um by 246.90 um. The picture above is rendered
from the built GDS by scripts/floorplan.py (`make floorplan`), which is how the committed PNG was
made. Ports are labelled on Metal3 trunks or Metal2 rails in the top cell, with the names and order
of the SKY130 cell (Ports).

Every finger is its own PCell with ng = 1, so the pair's fingers of either side can sit anywhere
in a row. A row's pfets share one pSD implant, because the PCells' own pSD edges are 0.24 um apart
between fingers 0.6 um apart (pSD.b asks 0.31 um). The gate of each finger is brought out above or
below its Activ to a contact of our own, 0.2 um clear of the Activ. Thick-oxide blocks get a
ThickGateOx rectangle over all their fingers, so no marker edge crosses a device. The taps are
plain Activ strips with Cont and Metal1 (pSD over the substrate taps); we do not use the kit's
ptap1 and ntap1 PCells.

The pair's guard ring is a closed 0.5 um ring of Activ and Metal1 with a Cont every 0.36 um, in a
cell of its own (pair_ring). The pair's `tail` rail joins it through a Via1 where it crosses the
ring. layout/checks/guard_ring.py judges the ring on the built GDS (`make layout-check`):

    guard_ring: PASS headstage: ring (1.250, -126.980; 64.430, -104.780) um, 468 Activ Cont and
    468 Metal1 Cont on the ring, IN 24 gates at (32.840, -116.030) um, VCM 24 gates at
    (32.840, -116.030) um

tests/test_guard_ring_sg13g2.py holds it to synthetic cases and to copies of the built GDS with
the ring removed and with a 1 um gap cut through one side, which both fail.

### The kit's traps

`signoff help drawn` lists the traps of the IHP PCells and of Magic's reading of them. The layout
meets them as follows:

| Trap | Here |
|---|---|
| a finger under 0.3 um that is no multiple of 10 nm gets no contacts | the generator refuses such a W; every finger of these sizes is at least 0.3 um |
| an even b with ps of 0.4 um or more, and overlapping segments, draw broken resistors | Rz is drawn with b = 0 and one segment a PCell, in three straight pieces joined in Metal1 |
| a bent resistor must be given its PCell's l | no resistor is bent |
| an ntap1 must be 1 um wide (NBL.a) | no ntap1 or ptap1 PCell is used, and the drawn taps pass the deck |
| dantenna, dpantenna and SVaricap need extra Metal1 or NWell | none is used |
| Magic writes rppd and rhigh without EXTBlock and nSD | the GDS comes from KLayout's PCells, which draw both, and signoff reads it as written |
| 'guard 1' turns a cap_cmim into a cap_rfcmim | cmim PCells only, and lvs matches cap_cmim |
| the npn generators and RF transistors | not used |
| two grounds that both tap the substrate are shorted | VSS is the only substrate net, as S1's body and Rz's body |
| a thick-oxide marker edge across a device fails drc | one ThickGateOx rectangle covers each thick block |

### Sizes the generator refuses

The generator first runs saunter's check of a sizes file (doc/saunter.md, Checks of the inputs)
against designs/headstage/roles.json. It refuses a missing or unknown table or key, a count that
is not a whole number of at least 1, a W or L that is not a length above 0, off the 5 nm grid or
under the least of its PCell (read from the kit's sg13g2_tech.json: 0.15/0.13 um for sg13_lv,
0.30/0.45 for sg13_hv_nmos, 0.30/0.40 for sg13_hv_pmos, 0.5/0.96 for rhigh, 1.14 um for a cmim
side), and a model of the wrong class or without a PCell of the kit. The generator then refuses
what it alone knows, with a message that names the key (for example `sizes: pair.fingers = 18:
the pair is drawn as two mirrored ABBA rows, so it takes a multiple of four`):

| Size | Refused when |
|---|---|
| pair fingers | not a multiple of four |
| a finger under 0.3 um | not a multiple of 10 nm |
| a cmim side | over 30 um |
| rz or rb L | not divisible into its pieces of at most 40 um on the grid, or a piece under the PCell's least |
| any W or L | drawn otherwise by the PCell |

tests/test_layout_roles.py builds the SG13G2 layout once for each role with every number of that
role changed (tests/cases/layout_roles/changes_sg13g2.toml) and runs `signoff run --only lvs` on
it. Every role passes, including trim_n and trim_p at 0.25 and 0.2 um, which the PCells draw as
dogbones. The first generator measured W across the whole Activ and so refused those two; it now
reads W where the gate crosses Activ. refused_sg13g2.toml holds the refused cases of the table
above, each just past its limit.

## Benches

The benches in benches/headstage/ are shared with SKY130, and every one takes vdd from the
configuration (signoff and saunter put the corner's `.param vdd` after the deck's own). Reset
edges, park levels and thresholds already followed vdd, VCM and the swing. One value assumed the
SKY130 operating point: the slew bench stepped VCM by 0.3 V either way, which would put the pair's
input at 0 V and at 0.6 V on SG13G2. The step is now 0.6 V centred on VCM, narrowed so that it
stays above swing_low, which gives 0.2 to 0.4 V on SG13G2. The SKY130 figure is unchanged
(`signoff sim signoff/headstage_sky130.toml slew --corner tt --schematic` read 0.14813 V/us before
and after).

The trnoise amplitude of the ramp and cds benches is sized in each run from a .noise analysis of
that run's own circuit, corner and kit, as on SKY130 (doc/headstage.md, Benches): noise from FB to
IN with the reset closed, before the transient, printed as ktc_amplitude_uv. It used to be a fixed
104 uV, SKY130's figure, where the SG13G2 ktc bench reads 124 uV at tt. The benches' other repairs
are shared too: .nodeset of OUT at VCM, trim_drive's refusal of a code outside
0 to 15 or a fraction, and slew edges read from their own steps.

The ramp bench keeps a 20 ns step on this kit (benches/headstage/ihp-sg13g2/transient.sp), where
SKY130 takes 100 ns. The extracted SG13G2 ramp moves by up to 3 % with the step, with no value it
settles to as the step shrinks (0.5070, 0.5045, 0.5127, 0.5196, 0.5190, 0.5167 and 0.5146 mV at
ss_hot for 5, 10, 20, 50, 100, 200 and 1000 ns), and by up to 0.42 % between two extractions of
the same layout, whose nets Magic numbers differently (doc/ci/ihp-sg13g2.md). The 100 pA
calibration carries the same offset of about 6 uV a period, so it is an additive error on IN of
about 0.06 pA and not a change of C_F. Tighter abstol, vntol and chgtol and Gear integration do
not remove it; the schematic moves by 0.6 %. The ramp rows therefore carry about 1.5 % of
numerical error on this kit, which signoff/pending lists (saunter:probe:sg13g2_ramp_time_step).

Two benches run from tests/test_headroom.py and are not in the signoff configurations:

| Bench | Set-up | Figures |
|---|---|---|
| headroom | reset open, OUT held at swing_low and then swing_high by 100 Mohm across C_F and a forced input current; fails when a device leaves saturation | DEVICE_margin_v, drain-source voltage less the PSP model's vdss, for xmp0, xmp5, xmp1, xmp2, xmn3, xmn4, xmn6 and xmp7 |
| startup | supplies, IBIAS and VCM ramped from 0 V over 20 us with `uic` (no operating point, every node at 0 V), reset closed with the supply and released at 60.5 us; fails when OUT ends more than 5 mV from VCM | startup_reset_v, startup_open_v, startup_error_mv, startup_settle_us |

The headroom bench names the PSP devices of the SG13G2 netlist, such as
`@n.xhr_dut.xmp1.nsg13_hv_pmos[vdss]`, so it runs on SG13G2 only.

## Noise

Contributions at ss_hot, input-referred, from the noise bench on the schematic at code 15
(`signoff sim signoff/headstage_sg13g2.toml noise --corner ss_hot --schematic` at commit daaf970,
the hand sizing, read by scripts/noise_contributions.py; 50.82 and 92.98 nV/rtHz in all, against
50.84 and 93.03 for the seed's sizes, which differ only in C_F):

| Device | 10 kHz (nV/rtHz) | 1 kHz (nV/rtHz) |
|---|---|---|
| xmp1, pair (IN) | 31.9 | 54.2 |
| xmp2, pair (VCM) | 29.7 | 50.5 |
| xmn4, mirror | 17.8 | 37.8 |
| xmn3, mirror diode | 16.6 | 35.4 |
| xmp0, bias diode | 9.1 | 20.6 |
| xmp5, tail | 3.2 | 7.2 |
| every other device | under 0.6 | under 0.9 |

The pair leads at both frequencies. Of xmp1's 31.9 nV/rtHz at 10 kHz, 24.8 is channel thermal
noise, 12.1 flicker noise and 16.0 the model's induced gate noise (igig). By hand, the pair's
thermal noise is sqrt(2 * 4kT * (n/2) / gm1) = 39 nV/rtHz for both devices, with n = 1.66 from
gm/ID = 19.5 at 85 C, against 33.8 from the bench.

After extraction (noise bench at ss_hot in the sign-off run under Results, 50.93 nV/rtHz in all)
each pair finger reads 6.54 nV/rtHz on the IN side and 6.11 on the VCM side, 43.9 for the whole
pair, the two mirror devices 17.8 and 16.9, and the bias diode 7.9. The order is that of the
schematic.

## Results

Sign-off run of commit 80e52c9 (`signoff run signoff/headstage_sg13g2.toml --out
build/signoff-main/sg`, on the extracted netlist with RC parasitics), the class-AB cell. DRC, LVS,
extraction, lock and rebuilt pass, and every binding and project row is met at every corner. Every
stretch row is met as well, the slew rate now among them. Where a bench prints a figure for codes 0
and 15, the table gives the worse. The output_quiescent row came with the quiescent bench after
this run; its figures are from `signoff sim signoff/headstage_sg13g2.toml quiescent -j 3` on the
same extracted netlist. This run ended in SIGNOFF FAIL, because our own ramp check on Magic's
extraction, which stands in for a fault, still ran the cell at 1.8 V (Faults). The sign-off run of
commit 9400825, with that mended and the row added, reads the same quiescent figures and ends in
SIGNOFF OPEN on the three listed faults; its other figures agree with this run's but for those that
ride on trnoise (the ramp rows within 0.003 mV, cds_residual within 0.8 uV) and the leakage floor
(0.006 to 0.009 pA). The schematic's figures of the main rows are in the attempts table (A4).

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| supply_current (uA) | at most 4 | 3.740 | 3.743 | 3.744 |
| dc_gain (dB) | at least 70 | 89.57 | 87.60 | 89.91 |
| phase_margin (deg) | at least 55 | 106.3 | 105.1 | 100.2 |
| input_noise (nV/rtHz) | at most 60 | 42.15 | 50.92 | 37.99 |
| leakage at 27 C (pA) | at most 0.5 | 0.0231 | 0.0231 | 0.0231 |
| ramp (mV) | 0.49479 to 0.54688 | 0.5222 | 0.5123 | 0.5253 |
| reset_phase_margin (deg) | at least 45 | 51.2 | 63.7 | 48.8 |
| output_quiescent (uA) | 1.0 to 1.5 | 1.254 | 1.254 | 1.255 |
| ramp_low (mV) | as ramp | 0.5222 | 0.5135 | 0.5263 |
| ramp_high (mV) | as ramp | 0.5218 | 0.5148 | 0.5276 |
| trim_code | 1 to 14 | 7 | 2 | 13 |
| reset_settle (us), worse end | at most 20 | 7.25 | 7.65 | 6.13 |
| unity_gain_bandwidth (MHz), stretch | at least 1 | 3.41 | 2.68 | 3.53 |
| slew_rate (V/us), stretch | at least 0.5 | 0.594 | 0.527 | 0.529 |
| leakage_hot at 85 C (pA), stretch | at most 0.5 | 0.0225 | 0.0225 | 0.0225 |
| offset_sigma (mV), stretch | at most 1 | 0.695, 30 samples | | |
| cds_residual (uV), stretch | at most 100 | 0.6 | 5.0 | 1.6 |
| systematic_offset (mV), stretch | -1 to 1 | 0.04 | -0.53 | 0.17 |
| input_noise_1k (nV/rtHz), stretch | at most 100 | 79.4 | 92.9 | 72.2 |
| inband_current_noise (pA), stretch | at most 0.1 | 0.080 | 0.096 | 0.071 |
| reset_kick (mV), stretch | at most 60 | 45.1 | 45.5 | 50.3 |
| reset_noise (uV), stretch | at most 300 | 141.8 | 151.6 | 116.5 |

The slow edge is the rise, over the full 0.2 V step at every corner: the sweeps find no floor
above the bottom of the swing (input_floor_v 0.05, 0.17 and 0.045 V) and no ceiling under 0.6 V.
The fall reads 1.65, 1.50 and 1.07 V/us, and the supply's peak on the rise 6.2, 5.7 and 6.4 uA.
The narrowest rows are reset_phase_margin at ff_cold, with 3.8 deg to spare, and the slew at
ss_hot, with 5 %. Extraction took 7.7 deg of reset-mode margin at tt, 6.6 at ss_hot and 6.9 at
ff_cold, and 0.06 to 0.08 V/us of slew, against the schematic (A4). The kT/C amplitude that each
run sized was 141.8, 151.6 (154.8 at code 2) and 116.5 (114.8 at code 13) uV; the class-A cell read
129.7, 139.9 and 107.5 uV. The ramp rows and the cds residual ride on trnoise and differ slightly
from run to run. The offset spread is 0.70 mV, against 0.63 mV for the class-A cell.

By hand at ss_hot, from the operating points of the schematic: the first stage gives
gm1 / (gds2 + gds4) = 21.7 uS / 137 nS = 158 and the second gm6 / (gds6 + gds7) = 14.7 uS / 96 nS
= 154, so 87.7 dB against 87.64 after extraction.

The leakage figures are not measurements, on the schematic or after extraction. The leak bench
reads the current in the 1 ohm resistor that holds IN near 0.3 V. On the schematic the round-off
of that node, 5.6e-17 V, makes one step of the figure 0.056 fA, and the figures are a few such
steps. A one-off copy of the leak deck with 1 Mohm in place of the 1 ohm sense read 0.20 fA at
27 C and 0.58 fA at 85 C on the schematic. The extracted netlist adds wiring resistors down to a
few milliohms on IN (4.7 mohm between two of C_F's plates), and a conductance of 200 S times the
same round-off is already 10 fA. The extracted figure (0.008 to 0.025 pA in the runs of this
issue, the same at 27 and 85 C) is that floor. The same one-off with 1 Mohm on the extracted
netlist read 9.6 fA at 27 C and 9.9 fA at 85 C, unchanged for gmin from 1e-16 to 1e-14 and for
tighter vntol and reltol, and the currents it reads in IN's wiring circulate through those
milliohm resistors. S1's junctions, by the model, leak 0.06 fA at 27 C and 0.67 fA at 85 C. So
the leakage lies below about 20 fA, under a twentieth of the limit.

### kT/C amplitude by corner

Sign-off run of commit d806029 (`signoff run signoff/headstage_sg13g2.toml -j 2`, the benches with
the kT/C amplitude sized from .noise, the nodeset of OUT and the slew edges read from their own
steps; the sizes and layout of the table above). It ends in SIGNOFF OPEN with the same three faults
open and every binding and project row met. At tt, ss_hot and ff_cold, phase_margin reads 108.1,
107.0 and 100.9 deg and reset_phase_margin 47.2, 54.9 and 46.1 deg (the worse code); the ramp
rows move by at most 0.0018 mV from the table above (trnoise and the cell's run-to-run spread,
finding 33 of the design review), cds_residual reads 2.1, 3.3 and 3.6 uV, the leakage floor 0.019
to 0.023 pA, and model_ramp_error 1.19 % at tt. The amplitude that each run sized:

| Corner | ramp, start code | ramp, chosen code | cds | ktc bench | sqrt(kT/C_F), C_F = 0.6 pF |
|---|---|---|---|---|---|
| tt, 27 C | 129.7 uV (code 7) | 129.7 uV (code 7) | 129.7 uV | 129.7 uV | 83.1 uV |
| ss_hot, 85 C | 139.9 uV (code 7) | 143.0 uV (code 2) | 139.9 uV | 140.0 uV | 92.5 uV |
| ff_cold, 0 C | 107.5 uV (code 7) | 106.0 uV (code 13) | 107.5 uV | 107.6 uV | 79.3 uV |

The benches used a fixed 104 uV on this kit before, SKY130's figure at tt, which was 20 % under
the ktc bench's 130 uV at tt.

### Faults

signoff plants each fault on a copy of the project and rebuilds what it patches. The figures are
from the sign-off run of commit 80e52c9 but where a run is named.

| Fault | Must fail | Result |
|---|---|---|
| cf_shorted: a TopMetal1 bar and a TopVia1 join the IN sheet to the FB strap | lvs | caught: the ports IN and FB are shorted |
| cf_shorted_ramp: the same layout | spec:ramp | not judged: signoff cannot extract a cell whose IN and FB ports are one net, so the row has no value ('tool:' row in signoff/pending) |
| cf_shorted_own_ramp: the same layout | make ramp-check-sg13g2 | caught: ramp_mv = 0 on Magic's own extraction, where the short is kept as a 0 V source between the two ports |
| pair_width_halved: pair W from 5 to 2.5 um | spec:input_noise | survives: 54.12 nV/rtHz at ss_hot, against 50.92 without the fault |
| reset_switch_wide: S1 W from 0.3 to 3.0 um | spec:leakage | survives: 0.0198 to 0.0210 pA at 27 C over the corners against 0.0231 without the fault, at the extracted bench's floor |
| model_cf_doubled: the Verilog-A model's C_F doubled | spec:model_ramp_error | caught: 49.8 to 50.6 % (sign-off run of commit a3ed7ee) |

The halved pair survives because the pair runs in weak inversion (gm/ID 19.4 at ss_hot), where gm
hardly depends on W, and the row keeps 15 % of margin. By the device contributions of the two runs
(scripts/noise_contributions.py on their noise logs at ss_hot), the pair's share rises from 43.9 to
47.4 nV/rtHz and the mirror's input-referred share by 3 to 4 %, which is the fall of gm1. By hand,
the flicker part of the pair's noise (12.1 of its 31.9 nV/rtHz a side in the Noise section) grows
by sqrt(2) and the thermal part stays, which gives 32.2 a side, about 51.3 nV/rtHz in all; the
lower gm1 adds the rest. A change of the pair's W alone cannot reach the row.

The wide switch survives because S1 is thick oxide: at 3.0 um the device table under Reset
switches gives 0.56 fA at 27 C and 4.5 fA at 85 C, a hundredth of the row and below the extracted
bench's floor. Over the sign-off runs of this work the clean layout read 0.008 to 0.025 pA and
the faulted one 0.021 and 0.022 pA.

On the clean layout the own ramp check (`make ramp-check-sg13g2`) reads 0.4987 mV at tt (code 7), against
0.5222 mV from signoff's extraction, and 0.5071 mV for ramp_low and ramp_high. Until commit 9400825
the check ran this kit's cell at 1.8 V, because the ramp deck's own `.param vdd=1.8` came after the
one it prepended; the class-A cell read 0.5062 mV there. At 1.8 V the class-AB cell read 0.4467 mV,
which is how the mistake showed. The 0.4987 mV keeps 0.8 % above the row, so the check is thin
on this kit: the first period after the reset reads 1.7 % under the later ones on Magic's own
extraction, and not on signoff's. Magic's own extraction gives the devices next to a tap the
tap's Activ as their drain or source area, so some junction areas in it are far too large; the
ramp at tt is hardly touched by them, and the check only needs to tell a shorted C_F from a
working one.

### Headroom and start-up

Margins of drain-source voltage over the saturation voltage, in mV, with OUT at 0.2 and at 0.9 V
(headroom bench on the netlist of the hand sizing at commit daaf970, run by tests/test_headroom.py;
the seed's sizes have the same devices, and C_F does not enter the operating point):

| Device | tt | ss_hot | ff_cold |
|---|---|---|---|
| xmp0, bias diode | 339, 339 | 348, 348 | 304, 304 |
| xmp5, tail | 137, 137 | 152, 152 | 164, 164 |
| xmp1, pair (IN) | 203, 203 | 76, 76 | 247, 247 |
| xmp2, pair (VCM) | 193, 197 | 151, 156 | 209, 213 |
| xmn3, mirror diode | 243, 243 | 245, 245 | 223, 223 |
| xmn4, mirror | 252, 248 | 170, 166 | 261, 256 |
| xmn6, second stage | 91, 791 | 71, 771 | 100, 801 |
| xmp7, second-stage load | 797, 97 | 770, 70 | 811, 111 |

The second stage and its load set the two ends of the swing. The test also moves each end 20 mV
past the margin the bench printed and expects the bench to fail there, and 20 mV short of it and
expects it to pass.

From zero bias, OUT comes within 1 mV of VCM 20.2 to 21.8 us after the start, that is within
2 us of the end of the supply ramp, and sits 0.29 to 0.41 mV from VCM after the reset opens
(startup bench at tt, ss_hot and ff_cold, at commit daaf970).

## Class-AB attempts

scripts/class_ab_attempts.py writes each attempt's schematic netlist to doc/class_ab/ihp-sg13g2/
and measures it with `saunter measure --netlist NETLIST --no-samples` at the three locked corners.
The table is the script's output at commit 80e52c9 (doc/class_ab/ihp-sg13g2.md), with the current
benches. Each cell gives tt / ss_hot / ff_cold, on the schematic; the extracted figures of the
committed cell are under Results.

| Attempt | supply (uA) | phase_margin (deg) | reset_phase_margin (deg) | slew_rate (V/us) | reset_settle (us) | input_noise (nV/rtHz) |
|---|---|---|---|---|---|---|
| A0: class-A cell of commit 41a4ab4 | 3.240 / 3.242 / 3.243 | 111.5 / 109.3 / 103.2 | 54.7 / 61.9 / 52.8 | 0.148 / 0.138 / 0.154 | 7.26 / 7.92 / 6.04 | 42.08 / 50.86 / 37.95 |
| A1: fg held by two diode-connected sg13_lv_pmos back to back, class-A currents, cb 4 units | 2.534 / 2.750 / 2.542 | -26.6 / 84.3 / -20.2 | -79.9 / 39.7 / -76.9 | not read / 0.263 / not read | 40.0 / 8.37 / 40.0 | 42.09 / 50.92 / 37.96 |
| A2: rb and cb 8 units at the class-A currents (0.75 uA), Cc 16 units, Rz 60 um | 3.239 / 3.242 / 3.243 | 114.8 / 113.2 / 105.9 | 42.7 / 56.2 / 42.9 | 0.641 / 0.518 / 0.556 | 7.34 / 8.11 / 6.09 | 42.07 / 50.85 / 37.95 |
| A3: 1.25 uA, Cc 20 units, Rz 35 um, cb 8 units (commit 3047d72) | 3.740 / 3.743 / 3.744 | 104.9 / 103.8 / 99.4 | 62.1 / 70.5 / 58.0 | 0.597 / 0.519 / 0.535 | 6.72 / 8.16 / 5.95 | 42.07 / 50.84 / 37.95 |
| A4, committed: 1.25 uA, Cc 20 units, Rz 38 um, cb 10 units | 3.740 / 3.743 / 3.744 | 107.6 / 106.4 / 101.6 | 58.9 / 70.3 / 55.7 | 0.678 / 0.589 / 0.591 | 7.25 / 7.68 / 5.84 | 42.07 / 50.84 / 37.94 |

A1 failed on its DC point: mp7's thin-oxide gate leaks toward VDD, the two pseudo-resistor devices
carry less than that at a source-gate voltage of 0, and fg settled 0.19 V above IBIAS, so mp7
carried a fraction of its current and the loop had no margin at tt and ff_cold. A2 shows that the
class-AB stage alone, at the class-A current, slews fast enough on the schematic but leaves the
reset loop 43 deg at tt and ff_cold: mp7's coupled gm moves the second pole, and no Rz and Cc that
we swept held 45 deg at every corner with more than 0.45 V/us at ss_hot (one-off schematic runs
of Rz 30 to 50 um and Cc 16 to 24 units at 0.75 uA with an ideal 2 Mohm rb and cb 6 or 8 units,
not kept; their slew bench read the first crossings without the sweeps of VCM). So A3 spends 0.5 uA
more on the output stage. A3 read 0.470 V/us at ss_hot after extraction (sign-off run of commit
3047d72, whose slew bench read the first crossings as now, without the sweeps of VCM), with
reset-mode margins of 55.0, 64.6 and 51.5 deg. A4 trades 2 deg of margin at ff_cold for 0.07 V/us
on the schematic, from a sweep of Rz (35 to 41 um), cb (8 and 10 units) and rb (612 and 850 um).

On SG13G2's 0.2 V step the first stage slews only briefly (I_tail/Cc is 0.74 V/us, and 10 to
90 % of the step takes about 0.3 us), and the rest of the edge is the reset loop settling. So the
figure follows the loop's crossover, and the reset-mode margin at ff_cold, where the crossover is
highest, is what bounds it.

## Crossing study

The study below was run on the class-A cell (commit d806029) and has not been run on the
class-AB cell. On its schematic, `saunter measure --crossing --bench loop --bench slew` at commit
9400825 gives the figures that signoff/pending quotes for the crossing rows.

Outside CI, every deck bench of signoff/headstage_sg13g2.toml ran once on the extracted cell at the
four crossings (doc/saunter.md, Crossing study): ss at 0 C, ff at 85 C and 1.08 V, ss with bcs
passives (low R and C) at 85 C and ff with wcs passives (high R and C) at 0 C. saunter's own
evaluation ran them with two workers and one thread a run, on signoff's extraction of the layout,
without mismatch samples, and the model bench ran beside them with the model's parameters taken
from each crossing's own figures. The table is doc/crossing/ihp-sg13g2.md, made by
`python scripts/crossing_study.py --kit ihp-sg13g2` at commit d806029.

| Row | Limit | Unit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | Worst | Verdict |
|---|---|---|---|---|---|---|---|---|
| supply_current | at most 4 | uA | 3.223 | 3.247 | 3.242 | 3.243 | 3.247 | met |
| dc_gain | at least 70 | dB | 90.41 | 85.93 | 87.63 | 89.94 | 85.93 | met |
| phase_margin | at least 55 | deg | 106.4 | 96.48 | 83.8 | 77.91 | 77.91 | met |
| input_noise | at most 60 | nV/rtHz | 39.19 | 49.81 | 51.09 | 37.88 | 51.09 | met |
| leakage | at most 0.5 | pA | 0.02315 | 0.0232 | 0.02315 | 0.0232 | 0.0232 | met |
| ramp | at least 0.49479, at most 0.54688 | mV | 0.5094 | 0.5258 | 0.5098 | 0.5121 | 0.5094 | met |
| unity_gain_bandwidth | at least 1 | MHz | 3.624 | 1.921 | 1.363 | 4.117 | 1.363 | met (stretch) |
| slew_rate | at least 0.5 | V/us | 0.1458 | 0.1336 | 0.1511 | 0.1274 | 0.1274 | missed (stretch) |
| leakage_hot | at most 0.5 | pA | 0.02243 | 0.02259 | 0.02243 | 0.02259 | 0.02259 | met (stretch) |
| cds_residual | at most 100 | uV | 10.7 | 6.5 | 12.3 | 5.2 | 12.3 | met (stretch) |
| project reset_phase_margin | at least 45 | deg | 50.03 | 51.07 | 35.97 | 28.47 | 28.47 | missed |
| project ramp_low | at least 0.49479, at most 0.54688 | mV | 0.5092 | 0.5275 | 0.5103 | 0.5126 | 0.5092 | met |
| project ramp_high | at least 0.49479, at most 0.54688 | mV | 0.5098 | 0.5269 | 0.5102 | 0.5126 | 0.5098 | met |
| project trim_code | at least 1, at most 14 | code | 7 | 7 | 13 | 2 | 2 | met |
| project reset_settle | at most 20 | us | 8.457 | 6.73 | 8.931 | 7.539 | 8.931 | met |
| project systematic_offset | at least -1, at most 1 | mV | 0.2392 | -0.7966 | -0.5373 | 0.1656 | -0.7966 | met (stretch) |
| project input_noise_1k | at most 100 | nV/rtHz | 76.61 | 88.3 | 93.27 | 71.95 | 93.27 | met (stretch) |
| project inband_current_noise | at most 0.1 | pA | 0.07634 | 0.09027 | 0.09218 | 0.07383 | 0.09218 | met (stretch) |
| project reset_kick | at most 60 | mV | 22.93 | 40.49 | 34.4 | 37.51 | 40.49 | met (stretch) |
| project reset_noise | at most 300 | uV | 155.4 | 122.9 | 123.3 | 146.7 | 155.4 | met (stretch) |
| project model_ramp_error | at most 2 | % | 0.692 | 0.09502 | 0.2754 | 0.4118 | 0.692 | met |

OUT lay inside the declared swing (0.2 to 0.9 V) at the operating point of the op, ac, ktc, leak,
offset, loop and noise benches at every crossing, the low-supply one included.

One project row misses, and is listed in signoff/pending: reset_phase_margin reads 28.5 deg at
ff_high_rc and 36.0 at ss_low_rc against 45. Rz is an rhigh resistor and Cc a MIM capacitor, which
move against the second stage's gm2. On the schematic (a one-off batch of `saunter.evaluate` on
the loop bench, not kept) the 60 um Rz sits between the two passive crossings, 35.4 and 40.5 deg;
45 um gives 50.4 and 27.2, 75 um 22.4 and 50.0, 20 Cc units 36.3 and 47.9, and 30 second-stage
fingers 28.9 and 41.4. No length of a poly Rz meets both. The class-AB stage kept a poly Rz, so a
nulling resistor that tracks 1/gm2 is still the mend. The loop rings at these
crossings: before the slew bench read each edge from its own step, it took the ringing after the
rise for the fall and read 0.0102 V/us at ss_low_rc (design review, finding 36).

## Views

The SG13G2 cell shares the symbol, its testbench and the Verilog-A model with SKY130, and has a
LEF abstract and model parameters of its own. doc/headstage.md (Views) describes all three.

On SG13G2 the symbol's testbench picks code 8 and reads 0.5173 mV at tt on the rendered netlist
(`make views` at commit a3ed7ee).

layout/sg13g2/lef.tcl has Magic read the built GDS after `gds readonly true`, so the layers of
KLayout's PCells are kept, and write build/views/ihp-sg13g2/headstage.lef with the port classes
of layout/lef_write.tcl. The file is the same on every build, so it is committed as
views/headstage/ihp-sg13g2/headstage.lef and compared by a [[rebuilt]] entry. signoff's lef check
passes (13 pins, no metal outside a PIN or OBS, size as the layout).

| Item | Value |
|---|---|
| MACRO | headstage, CLASS BLOCK |
| SIZE | 75.26 by 246.9 um |
| VDD, VSS | INOUT, USE POWER and GROUND, Metal1 to Metal3 |
| IN | INOUT, USE ANALOG, Metal1 to TopMetal1 |
| FB, OUT | FB INOUT, OUT OUTPUT, USE ANALOG, Metal1 to Metal5 |
| VCM, IBIAS | INPUT, USE ANALOG, Metal1 to Metal3 |
| RST, RSTB, TRIM[3:0] | INPUT, USE SIGNAL, Metal1 to Metal3 |
| OBS | GatPoly, Metal1 to Metal5, TopMetal1 |

Magic also writes the GatPoly of the gates under the pins of the nets that drive them.

The model's parameters (views/headstage/ihp-sg13g2/model.toml) come from the sign-off run of
commit a3ed7ee, written by `saunter model-params --commit a3ed7ee`:

| Corner | Code | Ramp (mV) | cf_zero (fF) | cf_lsb (fF) | Gain (dB) | ugbw (MHz) | Supply (uA) |
|---|---|---|---|---|---|---|---|
| tt | 7 | 0.5136 | 536.2 | 10.32 | 89.60 | 3.071 | 2.990 |
| ss_hot | 2 | 0.5137 | 585.8 | 11.27 | 87.64 | 2.288 | 2.992 |
| ff_cold | 13 | 0.5258 | 475.4 | 9.149 | 89.94 | 3.129 | 2.993 |

With those parameters the model bench (`signoff sim signoff/headstage_sg13g2.toml model` at
commit 216785e, extracted netlist) reads:

| Corner | Code | Cell (mV) | Model (mV) | model_ramp_error (%) |
|---|---|---|---|---|
| tt | 7 | 0.5202 | 0.5135 | 1.29 |
| ss_hot | 2 | 0.5127 | 0.5137 | 0.20 |
| ff_cold | 13 | 0.5273 | 0.5257 | 0.30 |

The row is met at every corner, but on SG13G2 most of it goes on the cell itself, whose ramp
moves from run to run even where no trnoise is in the deck. In the model bench above the extracted
cell reads 0.5202 mV at tt, 1.3 % over the ramp bench's 0.5136 mV at the same code. In the .ci/run
of commit fe81392 the same bench read 0.5165 mV and the ramp bench 0.5168 mV, so the row read 0.58,
0.84 and 0.31 % at tt, ss_hot and ff_cold. In a deck of our own the cell read 0.5152 or 0.5169 mV
as ngspice found its operating point one way or the other. This is the steady current on IN of
the fourth review, which moves with the deck around the cell (design review, finding 33). The planted fault model_cf_doubled is caught at 49.8
to 50.6 % (sign-off run of commit a3ed7ee).

## Misses

- The slew rate meets its stretch row with the class-AB stage by 5 % (0.527 V/us at ss_hot after
  extraction); the class-A cell read 0.131 V/us.
- Outside the locked corners the tail leaves saturation at ss and -20 C at 1.08 V (-76 mV of
  margin; +38 mV at 1.2 V), and at 1.08 V the second-stage load leaves it at the top of the swing
  (-3 to -50 mV). These are headroom bench runs at -20 C, colder than the locked corners and the
  crossings; at the crossings OUT stays inside the swing and every ramp row is met.
- reset_phase_margin keeps 3.8 deg at ff_cold after extraction (48.8 against 45 deg), where the
  schematic keeps 10.7 deg; the class-A cell kept 1.6 deg.
- At the crossings the class-A cell's reset_phase_margin read 28.5 deg at ff_high_rc and 36.0 at
  ss_low_rc against 45 (Crossing study); the class-AB cell's schematic reads 24.0 deg at ff_high_rc.
- The own ramp check on Magic's extraction keeps 0.8 % above the ramp row at tt (Faults).
- Two planted faults survive (the halved pair and the wide S1), and the ramp half of the C_F
  short is a 'tool:' row, for the reasons under Faults.
- model_ramp_error reads 0.2 to 1.3 % against 2 % from run to run, because the extracted cell's
  ramp moves by about 1 % with the deck around it and between runs (Views).

These items and the SG13G2 search are listed in signoff/pending.
