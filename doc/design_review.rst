Design review of the headstage
==============================

The headstage plan has three sets of review findings, and the search, the SG13G2 layout, the
views, the crossing study and the class-AB output stage added their own. The first (fourteen findings, in the plan's
own design review) changed the plan before design work. The second (three cases) came as an
issue once the first design existed, and the third (findings 15 to 20) came from a review of the
first layout. The tables keep each finding with the test, bench or run
that covers it in the project, or "open" with the part still to be built. Figures named here come from the
signoff run recorded in doc/headstage.md.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Budgets made at 27 C miss the noise limit at ss and 85 C.
     - high
     - Budgets are made at ss 85 C (designs/headstage/hand.py), with a wide LVT pair and a
       2.75 uA tail.
     - noise bench at ss_hot after extraction (56.96 nV/rtHz against 60).
   * - 2
     - The default gmin of 1e-12 S puts about 0.5 pA on IN.
     - high
     - Every bench sets gmin to 1e-15 before its first analysis and prints the floor it used;
       the signoff options set it too.
     - tests/test_design.py (every deck sets and prints the floor, the configuration sets it);
       tests/test_benches.py (every bench run on the stand-in prints a floor of at most 1e-15).
   * - 3
     - A probe at a port cannot see the loop, because C_F and the switches are inside.
     - high
     - FB is a port. The loop bench breaks the loop between OUT and FB by double injection.
     - loop bench; the two-pole stand-in in tests/test_benches.py checks the probe against the
       hand phase margin.
   * - 4
     - With the reset open and no DC path, OUT rails and the probe measures a dead loop.
     - high
     - A 1 GH inductor across C_F in the loop bench; the loop and noise benches print ERROR
       when v(out) is more than 50 mV from VCM.
     - loop and noise benches; tests/test_benches.py runs the loop bench with a stand-in
       offset just past and just inside 50 mV.
   * - 5
     - An inductor from OUT to IN with 2 pF at IN keeps the feedback on up to about 190 Hz.
     - high
     - IN is on AC ground through 1 F, and the gain is read at 0.1 Hz.
     - ac bench; hand gain gm1/gds and gm6/gds in doc/headstage.md (78.5 dB against 78.5 dB
       simulated at tt); two-pole stand-in in tests/test_benches.py.
   * - 6
     - gm/ID tables without a width axis miss the current by up to 20 % on SKY130.
     - high
     - Each device class has a fixed finger width in sizes.toml, shared by the layout.
     - open: the gm/ID tables and their operating-point check are not built
       (signoff/pending, saunter:module:gmid).
   * - 7
     - A second stage budgeted for the integrator load leaves 26 to 41 deg of margin with the
       reset closed.
     - medium
     - Compensation is set for the reset load (about 3.5 pF); the project row
       reset_phase_margin asks for 45 deg.
     - reset_phase_margin row (52.8 deg at tt after extraction).
   * - 8
     - One merged deck per corner cannot hold each bench's temperature and options.
     - medium
     - Temperature, gmin and options per bench inside the candidate loop.
     - open: the merged batch evaluation is not built (saunter:module:evaluate). The benches
       run one deck at a time, and signoff runs the leak bench at the rows' temperatures.
   * - 9
     - trnoise at a 2 ns step makes the ramp and the sizing far too slow.
     - high
     - The reset noise steps every 1 us and is held once the reset opens; ramp runs only in
       sign-off and at the end of sizing.
     - ramp bench; CI log times every step.
   * - 10
     - nfet trim switches drop out near the top of the swing, and the ramp is only measured
       near VCM.
     - high
     - Trim switches are transmission gates; ramp_low and ramp_high rows near each end of the
       declared swing (0.2 to 1.6 V).
     - ramp_low and ramp_high rows, met at every corner after the trim; the trim switches are
       transmission gates (doc/headstage.md, C_F trim).
   * - 11
     - The locked SKY130 file names its kit sky130 while saunter takes sky130A.
     - medium
     - saunter/kits.py maps sky130A to sky130; saunter/spec.py reads both locked files.
     - tests/test_design.py reads both locked files as they are, and refuses nokit as the
       option and as the file's kit.
   * - 12
     - The tenfold reset switch survives on both kits; the halved pair is caught only where the
       noise is already above about 52 nV/rtHz.
     - medium
     - The expected figure of each fault is predicted by hand and a miss is listed.
     - open: the planted faults are not built (saunter:fault:*).
   * - 13
     - Closing the reset with OUT near a rail kicks the electrode by about 0.3 V.
     - medium
     - RST has a slow edge in the benches (2 us time constant), and the ramp bench reports the
       kick.
     - reset_kick row, at most 60 mV (38 to 40 mV after extraction, reset from 1.55 V).
   * - 14
     - A minimum SKY130 switch junction on IN leaks about 0.28 pA at 85 C.
     - high
     - S1 sits in an isolated p-well at VCM inside a deep n-well.
     - leak bench at 27 C and at 85 C (at most 0.115 pA at 85 C after extraction).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Status
   * - 1
     - With a slow RST edge and a plain complement RSTB, S3 can tie the middle node to VCM while
       S1 still conducts, and the OTA offset then drives OUT through C_F as the reset opens.
     - Port rule: RSTB falls before RST starts to rise and rises only once RST is fully low.
       The ramp bench keeps this order (RST falls with a 0.5 us time constant from 10 us,
       RSTB rises at 13 us; RSTB falls at 380 us, RST rises from 381 us).
     - Fixed in the port rule and the benches. tests/test_release.py runs the cds bench on the
       schematic at tt with 4.8 mV (three sigma of the offset row) in series with the pair's
       VCM gate, both signs: OUT settles at VCM plus the offset and holds over the next period.
       A one-off run of the same bench with RSTB rising together with RST's fall moved OUT by a
       further 3.4 mV at minus three sigma, which the rule avoids.
   * - 2
     - A reset between the two samples of one difference gives a false step hundreds of times
       the channel's signal.
     - RST must start and settle between two samples of the 16 kHz clock, and the
       differentiator holds its previous output for the pair that spans a reset.
     - Not built yet: the rule is in the datasheet's port rules and in the tile's pending row
       (saunter:block:tile).
   * - 3
     - Leakage and the CDS residual have only an upper limit, so a large negative figure
       would pass.
     - Benches print magnitudes before any reduction.
     - Fixed. The leak and cds benches print magnitudes. tests/test_benches.py reads the
       same leakage for a resistor from IN to either rail, and the same residual (101 uV, just
       past the row's 100 uV) for a leak that moves OUT either way.

Review of the first layout
--------------------------

The landed SKY130 headstage was measured with independent decks on its extracted netlist and
probed with the specification's design faults on copies. The findings are numbered as in the
plan's design review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Status
   * - 15
     - S2, an nfet with its body at VSS, barely conducts with FB near the top of the swing, so
       the reset did not close from there.
     - S2 is a transmission gate; its pfet half (xms2p) is driven by RSTB. A project row,
       reset_settle, asks that OUT settle within 1 mV of its reset level within 20 us from
       either end of the swing.
     - Fixed. reset_settle reads 6.4 to 9.6 us over the locked corners after extraction, and
       8.6 to 11.2 us at 1.62 V at ss_hot and ff_cold (doc/headstage.md). With the strong S2
       the reset kick rose, so the benches' RST now rises with a 2 us time constant.
   * - 16
     - The OTA holds IN 5 to 8 mV below VCM, and no row saw it.
     - A signed stretch row, systematic_offset, at most 1 mV either way, on the offset bench
       without mismatch.
     - Open: the row reads -5.0 to -8.0 mV and is listed in signoff/pending for the sizing
       tool.
   * - 17
     - The input pair with W halved reads 59 nV/rtHz against 60, so the fault survives.
     - The noise contributions by device are recorded, rows at 1 kHz and for the in-band
       current noise are added, and the fault runs in every signoff run.
     - Listed miss: the fault reads 58.98 nV/rtHz at ss_hot (headstage_sky130:faults:
       pair_width_halved). The mirror leads the noise at 10 kHz and 1 kHz.
   * - 18
     - The reset switch widened tenfold does not move the 27 C leakage row.
     - None in the design, as finding 12 predicted.
     - Listed miss: 2.1 to 2.9 fA against 0.5 pA, at the bench's resolution
       (headstage_sky130:faults:reset_switch_wide).
   * - 19
     - C_F shorted in the layout fails LVS, and the ramp row then reports no value.
     - signoff cannot extract a layout whose IN and FB ports are one net, so spec:ramp is a
       'tool:' row. Our own check (make ramp-check: Magic's flat extraction with the short kept
       as a 0 V source between the ports, and the ramp bench at tt) stands in.
     - The fault cf_shorted is caught by lvs, and cf_shorted_own_ramp by the own check
       (ramp_mv = 0). On the clean layout the own check reads 0.5177 mV at tt, against
       0.5167 mV from signoff's extraction. The spec:ramp entry stays pending with its 'tool:'
       reason. A variant that straps C_F's bottom plates to IN, leaving the ports apart, was
       judged by signoff itself on the first layout (ramp -51 to -114 mV).
   * - 20
     - The 27 C leakage figure is the bench's resolution, not a measurement.
     - The datasheet calls it a floor.
     - Fixed in doc/headstage.md: about 4 fA after extraction, a hundredth of the limit.

Found by the search
-------------------

The first runs of the search on SKY130 showed two ways in which the schematic misjudges the
laid-out cell.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Status
   * - 21
     - On the schematic every candidate reads trim code 15 at ff_cold and misses the trim_code
       row, because the schematic has none of the layout's wiring on IN. A search judged there
       finds no winner.
     - The search puts the budget's wiring into the cell as capacitors: 25 fF from IN to FB and
       1 fF a trim unit from IN to its plate.
     - Fixed. The seed's trim_exact reads 6.72, 1.57 and 13.42 on the schematic with the wiring,
       against 6.73, 1.56 and 13.39 on the extracted layout (doc/saunter.md, Search).
   * - 22
     - The first winner (point 261 of the run at commit a47cabf) met reset_phase_margin on the
       schematic at 52.7 deg, and extraction took 6.9 deg from it: 45.8 deg at tt against 45.
       Extraction took 5.7 deg from the hand sizes too.
     - The variables file asks the schematic to clear that row by 10 deg ([margins]), so the
       search keeps room for the layout.
     - Fixed. The present winner (point 265 of the run at commit c769a9b) reads 56.0 deg on the
       schematic and 48.2 deg at tt after extraction (doc/headstage.md, Sizing).

Found by the SG13G2 layout
--------------------------

Drawing, extracting and signing off the SG13G2 cell in KLayout turned up these cases. Figures come
from the sign-off runs recorded in doc/headstage_sg13g2.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Status
   * - 23
     - The first layout, drawn from sizes that counted no wiring, chose trim codes 6, 1 and 12
       after extraction (trim_exact 1.13 at ss_hot), one code from the end of the range. The
       extraction gave 5.0 fF from IN to FB and about 0.4 fF from IN to each trim unit's plate.
     - Both go into the SG13G2 budget, and the seed's C_F follows (fixed units 9.34 to 9.29 um,
       trim unit 2.55 to 2.50 um).
     - Fixed. Codes 7, 2 and 13 after extraction, trim_exact 6.91, 1.70 and 13.30 against 7.00,
       1.74 and 13.32 by hand.
   * - 24
     - The first build failed drc on pSD.b (the pfet PCells' own pSD edges 0.24 um apart between
       fingers) and M4.d (via landings under 0.144 um2), and lvs, because the guard ring's own
       `tail` rail ran over a rail of x1 and the resistor's free ends were taken at the joined
       ends of its pieces.
     - One pSD over each row of pfets, 0.4 um Metal4 landings, the ring joined through a via on
       the pair's own `tail` rail, and the free ends taken at the first piece's bottom and the
       last piece's top.
     - Fixed. drc and lvs pass in every sign-off run since.
   * - 25
     - PCell variants made while measuring rows stayed in the GDS as extra top cells (12 in all),
       which the guard-ring check refuses.
     - The generator prunes every top cell but `headstage` before writing.
     - Fixed. tests/test_guard_ring_sg13g2.py runs the check on the built GDS without naming a
       cell.
   * - 26
     - The generator read a finger's W across its whole Activ, so it refused every finger under
       0.3 um, which the kit's PCells draw as a dogbone with 0.3 um contact ends. Found by the
       per-role lvs test (trim_n at 0.25 um, trim_p at 0.2 um). A size of nan or inf, or a
       roles.json without its keys, stopped with a traceback in place of a message.
     - W and L are read where the gate crosses Activ; lengths must be finite, and roles.json is
       checked before use.
     - Fixed. tests/test_layout_roles.py passes every SG13G2 role and refusal.
   * - 27
     - After extraction the leak bench reads 0.008 to 0.025 pA from run to run, the same at 27
       and 85 C, against 0.0006 pA on the schematic. The extracted netlist has wiring resistors of
       a few milliohms on IN, whose conductance turns the round-off of a 0.3 V node into about
       10 fA. A one-off with a 1 Mohm sense read 9.6 fA at 27 C and 9.9 fA at 85 C, unchanged by
       gmin over two decades.
     - None in the bench. The figure is reported as a floor, not a measurement.
     - Open as a limit of the bench: the leakage row cannot see below about 20 fA after
       extraction, which is why the wide-S1 fault cannot be caught (pending).
   * - 28
     - Two planted faults survive on SG13G2: the halved pair (54.08 nV/rtHz at ss_hot against 60)
       and S1 ten times wider (0.0209 pA, the bench's floor).
     - None: the design is not made weaker to catch them.
     - Open, listed in signoff/pending with the hand reasoning (doc/headstage_sg13g2.md,
       Faults).
   * - 29
     - scripts/floorplan.py removed its output path when a render failed, so a test that wrote
       to /dev/full deleted that device file (it was made again at once with mknod).
     - The script removes a truncated picture only where the path is a regular file.
     - Fixed, before the script was committed.

Found by the hand-over views
----------------------------

Writing the symbol, the LEF abstracts and the Verilog-A model turned up these cases. Figures come
from the runs named in the Views sections of both datasheets.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Status
   * - 30
     - The first model clamped only OUT. Beside the extracted SG13G2 cell the DC operating point
       failed every stepping, ngspice fell back to its transient operating point, and the model's
       internal node was left far past the bottom of the swing, so OUT sat at 0.2 V and the model
       bench read a ramp of 0 at every corner (model_ramp_error 100 %).
     - A soft limiter on the gain stage keeps it within the swing. Its knee is 1 mV, because at
       10 mV the limiter's slope 0.1 V from the swing already cut the model's gain 46 times.
     - Fixed. The operating point now converges by gmin stepping, and the model reads 0.5140 mV
       against the cell's 0.5169 mV at tt in the same deck.
   * - 31
     - The symbol's testbench at the operating trim code (7) read 0.5461 mV on the SKY130
       schematic, 4.85 % over I*T/C_F and 0.15 % inside the window, because the schematic has none
       of the layout's wiring from IN to FB.
     - The testbench picks its own code by ratio from a 100 pA run, as the ramp bench does.
     - Fixed. 0.5229 mV at code 9 on SKY130 and 0.5173 mV at code 8 on SG13G2.
   * - 32
     - xschem writes the same netlist for a symbol with FB renamed FBX, so ngspice runs and reads
       a ramp, and it exits 0 for a symbol it cannot find.
     - The symbol bench compares the pin names, in order, with the cell's .subckt line and looks
       for xschem's missing-symbol line.
     - Fixed. tests/test_symbol.py fails both copies.
   * - 33
     - The extracted cell's ramp depends on the deck around it. With the header of signoff's op
       run copied into a deck of our own, FB joined to OUT and no kT/C source, SKY130 read
       0.5122 mV at tt against the ramp bench's 0.5166 mV, and its zero-input drift was -5.4 uV a
       period (about -0.05 pA on IN). On SG13G2 the same deck read 0.5152 or 0.5169 mV as the
       operating point was found by ngspice's transient operating point or by gmin stepping.
     - None here. The model's C_F comes from the ramp bench. In the model bench that signoff runs,
       the cell reads within 0.1 % of the ramp bench on SKY130. On SG13G2 it read 1.3 % over it at
       tt in one run and equal to it in another, so model_ramp_error reads 0.2 to 1.3 % against 2.
     - Open. This is the steady current on IN of the fourth review, which is not explained yet.

Found by the crossing study
---------------------------

Running every bench at the four crossings (doc/crossing/KIT.md, made by scripts/crossing_study.py)
and sizing the kT/C amplitude from each run's .noise turned up these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Status
   * - 34
     - trim_drive drove a code of 16 as 0, -1 as 15 and 7.5 as 7 without a word.
     - A source in trim_drive becomes infinite for a code outside 0 to 15 or a fraction, and
       ngspice stops on it.
     - Fixed. tests/test_benches.py runs the op and ramp benches at 16, -1 and 7.5.
   * - 35
     - With the amplitude sized from .noise of the ramp bench's own circuit, the kT/C source's
       1 kohm between OUT and FB changed that circuit: on the stand-in its own noise made the
       amplitude 99.7 uV against kT/C_F's 79.2 uV at 0 C, and with it noiseless the extracted
       SKY130 cell still read 222 uV at tt against the ktc bench's 126 uV, because FB was cut off
       from OUT's load above about 160 MHz.
     - The source holds FB on OUT through 1 ohm without noise.
     - Fixed. The ramp and cds amplitudes equal the ktc bench's figure within 1 % on the stand-in
       with a fast switch, and within 5 % of sqrt(kT/C_F) at 0 C and 85 C with a slow one.
   * - 36
     - The slew bench read the fall's 90 % crossing from the ringing after the rise: 0.0102 V/us
       on SG13G2 at ss_low_rc, where the reset loop has 36 deg of margin.
     - Each edge is read from its own step (td).
     - Fixed. 0.151 V/us there now; a stand-in with about 30 deg of margin gives equal edges.
   * - 37
     - SKY130 input noise reads 65.8 nV/rtHz at ff_hot_low against 60. At ff and 85 C the LVT
       pair's source-gate voltage is 0.14 V and the mirror diode's 0.93 V, so one pair device has
       0.107 V across it, the pair is unbalanced and the bias diode's noise reaches OUT.
     - None here: the mirror's headroom is also the systematic offset's cause, which the SKY130
       re-size takes up.
     - Open, listed in signoff/pending.
   * - 38
     - The reset-closed loop's margin falls under 45 deg at the passive crossings: 42.3 deg on
       SKY130 and 28.5 on SG13G2 at ff_high_rc, 36.0 on SG13G2 at ss_low_rc. A poly Rz cannot
       follow the second stage's gm2; its length already balances the two crossings.
     - None here. The class-AB output stage kept a poly Rz, so a nulling resistor that tracks 1/gm2
       is still the mend.
     - Open, listed in signoff/pending with the schematic sweeps of Rz and Cc.
   * - 39
     - The ramp bench parks OUT 70 mV under a 1.62 V supply for ramp_high, and reads 0.492 mV
       against 0.49479 on SKY130 at ff_hot_low.
     - None: the swing is declared for the nominal supply.
     - Open, listed in signoff/pending.

Review of the class-AB output stage
-----------------------------------

The output stage's design section (doc/headstage.md, Class-AB output stage) was given, with the
specification and the project's rows, to a reviewer who had no part in the design. The reviewer
worked the cases by hand and with a behavioural ngspice model of ideal elements, not with the
project's netlists or benches; figures marked "model" are the reviewer's. The section as reviewed
had the sizes of commit 3047d72 (SG13G2 Rz 35 um, cb 8 units).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - SG13G2 slew at ss_hot on the bench's 0.2 V step is set by the reset loop's bandwidth
       and by I_tail/Cc, not by the output stage; Cc from 16 to 20 units lowered both (model
       0.46 V/us rising). The first extracted run read 0.470 V/us at ss_hot.
     - high
     - Rz 38 um and cb 10 units, from a schematic sweep of Rz, cb and rb (Cc at 16 units with
       the larger gm left under 45 deg at ff_cold, see the attempts table).
     - slew bench after extraction: 0.527 V/us at ss_hot (sign-off run of commit 80e52c9), SG13G2
       datasheet (Results and Class-AB attempts).
   * - 41
     - The falling rates quoted (34 and 3.4 V/us) exceed I_tail/Cc and a 1 MHz loop. The slew
       bench took OUT's first crossing of the 10 % level: OUT runs ahead of the electrode,
       which sits behind the closed switches, and rings back. On SKY130 the fall to VCM - 0.3 V
       (0.6 V) also left the unity-gain input range: at DC OUT sits at 0.25 V (tt) and 0.014 V
       (ss_hot) with VCM at 0.6 V, because the IN-side pair device has no drain-source voltage
       left against the mirror diode at 0.95 V. The class-A cell does the same; the old read hid it.
     - high
     - The bench refuses an edge that does not end within a tenth of the step of its level, and
       sweeps VCM down and up first to find the range the loop follows within 5 mV
       (input_floor_v, input_ceiling_v); the step keeps 50 mV inside it. Timing each edge until
       OUT stayed past its 90 % level was tried and dropped, because it timed a 10 % bounce of
       the fall on SG13G2 (0.318 V/us at tt). The fast fall itself is real: mn6 pulls OUT down
       ahead of the electrode behind the closed switches. The floor is the mirror's headroom,
       which the SKY130 re-size takes up.
     - tests/test_benches.py (a stand-in whose gm1 falls away under a floor or over a ceiling, a
       floor under the swing, no room for a step, an edge that locks past the floor); slew bench
       at every corner; signoff/pending (saunter:probe:sky130_input_floor).
   * - 42
     - The peak current was worked out for 3.3 pF; the rising edge also charges Cc, so 0.5 V/us
       needs (C_L + Cc) x 0.5 V/us, 3.1 uA on SKY130 and 3.2 uA on SG13G2.
     - medium
     - The section gives (C_L + Cc) x SR and the bound I_tail/Cc; the slew bench prints the
       supply's peak on the rise.
     - slew bench (rise_supply_peak_ua), doc/headstage.md.
   * - 43
     - fg keeps the memory of a large step for a few rb (cb + C_gg7) time constants, so an
       integration that starts within them drifts: model 6.4 mV on SG13G2 when the reset opens
       5 us after the start-up ramp, 29 uV at 40 us, and 1.0 to 1.3 mV after a 20 us reset from
       a railed OUT.
     - medium
     - None in the cell: the start-up bench opens the reset 40 us after the ramp, and the tile
       must leave the same after start-up and after a reset from a rail. Written into the
       section and into the tile's pending row.
     - start-up bench (tests/test_headroom.py, OUT within 1 mV of VCM one period after the
       reset opens); the ramp and cds benches (first period after a reset at VCM); open for the
       tile.
   * - 44
     - rb loads IBIAS, which also biases the tail: on an edge, up to about 58 nA (SKY130) and 34
       nA (SG13G2) flows through rb (model), a fifth of the reference, and the tail follows.
       Channels that share one IBIAS line would disturb each other's tail on a reset.
     - medium
     - None in the cell, whose benches all pass with it. The tile must give each channel its own
       reference or show by a two-channel bench that a reset in one leaves the other's ramp in
       its band; added to the tile's pending row.
     - open for the tile (signoff/pending, saunter:block:tile).
   * - 45
     - The section put the rb corner 30 dB down the loop gain; it is 18 to 21 dB on SKY130 and
       about 26 dB on SG13G2 (model), and the slow tail is close to the 1 mV band.
     - medium
     - Corrected in the section with each kit's corner.
     - settle bench at every corner after extraction (reset_settle).
   * - 46
     - The integrator's loop crosses over near 200 kHz, above the rb corner at ss_hot, so it does
       see the new gm2 and Rz; the section said it did not.
     - medium
     - Corrected; the phase margin rows are given at every corner.
     - loop bench after extraction.
   * - 47
     - Cc from 16 to 20 units lowers SG13G2's gm1/(2 pi Cc) by a fifth, near the 1 MHz stretch
       row.
     - medium
     - None: the ac bench's unity-gain figure, with the output stage's gm, keeps well above
       1 MHz.
     - ac bench after extraction.
   * - 48
     - rb's noise share on SG13G2 is about 2.4 nV/rtHz at 10 kHz, not below 1.
     - low
     - Corrected; it adds under 0.1 nV/rtHz in quadrature.
     - noise bench, contributions by device.
   * - 49
     - mp7's gate leakage on SG13G2 (thin oxide, a few pA) moves fg by about 10 uV through
       2 Mohm, not well under 1 uV.
     - low
     - Corrected; 10 uV moves the resting current by about 0.03 %.
     - quiescent bench (the resting current within 5 % of the hand figure on both kits).
   * - 50
     - The planned SG13G2 reset window is about +-30 mV, not +-60 mV.
     - low
     - Corrected: the window is given for each kit.
     - doc/headstage.md.
   * - 51
     - The section used 3.3 pF for the reset load where the plan budgets 3.5 pF, and did not say
       why the class-A cells read half of 0.23 V/us.
     - low
     - Corrected: Cc is in the load of the rising edge.
     - doc/headstage.md.

The reviewer also checked and found holding: the resting current and the DC gain (fg at IBIAS's
voltage at DC, also at 1.62 V and 1.08 V), mp0 to mp7 matching as before, the supply sums, mn6's
current density on SG13G2, the coupling (0.815 and 0.81) and time constants (1.21 and 3.28 us),
fg's room to fall, start-up without a floating node, and the reset-mode margin with the smaller Rz.
A first attempt before the review, a leakage pseudo-resistor of two diode-connected PMOS in place
of rb, left fg 0.19 V above IBIAS on SG13G2 through mp7's gate leakage; it is in the attempts table.
