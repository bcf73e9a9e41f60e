# saunter

saunter sizes microwatt CMOS readouts for single ion-channel currents (5 to 10 pA with
transitions at 2 to 2.5 kHz) and carries them through layout, extraction and sign-off on the
open PDKs SKY130 (sky130A, 1.8 V) and SG13G2 (ihp-sg13g2, 1.2 V). The first block is the
capacitive-feedback integrating headstage of the Lehigh readout ("An Integrated Transimpedance
Ion Channel Current CMOS Amplifier", section 4.1.1), now built on SKY130 with a four-bit trim of
its feedback capacitor. Its datasheet, with the trim procedure, is doc/headstage.md. The SG13G2
headstage is sized, laid out in KLayout and signed off after extraction on every binding row,
and its datasheet is doc/headstage_sg13g2.md. Both kits hand over an xschem symbol, a LEF abstract
and a Verilog-A model of the cell (doc/headstage.md, Views). The SG13G2 sizes are the
hand-equation seed of designs/headstage/hand.py, which works out sizes for either kit from a
budget and the gm/ID tables that `saunter gmid` sweeps from the kit (doc/saunter.md). The SKY130
sizes (designs/headstage/sky130A/sizes.toml) are the search's winner, point 265 of the run at
commit c769a9b, with the class-AB output stage added by hand: Cb and Rb are the seed's, and Rz
was shortened from 38 to 22 um by the schematic sweep in doc/headstage.md (Class-AB output stage).

## Set-up

On a fresh machine of the project's kind (the `chip` machine, with ngspice, Magic, Netgen,
KLayout, xschem, OpenVAF, `signoff` and the kits under `$PDK_ROOT`), these two commands do all the
set-up:

    make size     # the main job: search the sizes of the headstage on SKY130
    make check    # the tests: netlist, layout, views, unit tests, gm/ID check, measure, a short search, guard-ring check and signoff run

Both make a venv in build/venv with the pinned packages of pyproject.toml. `make render` alone
builds the venv too, and renders both kits' netlists, without running the search or the tests.
The main job runs `saunter search designs/headstage --kit sky130A`, an NSGA-II search over the
variables of designs/headstage/sky130A/variables.toml with two ngspice workers and a fixed seed.
Its budget is 288 evaluations (twelve generations of 24 candidates), each a candidate judged at
the three locked corners, and it writes the Pareto front of supply current against input noise,
the winner's sizes, netlist and measure table and a run report under
build/saunter/search/headstage/sky130A/. doc/saunter.md describes it and gives its time on this
machine. The winner is carried into designs/headstage/sky130A/sizes.toml by hand, after review,
as the SKY130 sizes above were. `--kit ihp-sg13g2` names the other kit once it has a variables
file. CI runs `.ci/run`, which installs the system packages it needs
and calls `make check`.

`saunter measure designs/headstage --kit sky130A` measures the committed sizes at every locked
corner and over 30 mismatch samples with saunter's own batch runs, and writes the measure table
and the run ledger under build/saunter/. `make measure` does it for both kits. With `--netlist`
and `--crossing` it measures signoff's extracted cell at the crossing study's corners, which
scripts/crossing_study.py runs for both kits outside CI. doc/saunter.md describes both.

## Sign-off

The project needs the sign-off command `signoff`, which the machine provides. It runs the kit's
DRC decks, Magic and Netgen LVS, RC extraction and our benches on the extracted netlist at the
locked corners, and plants the design faults of tests/faults/ on copies of the project. Only a
run whose last line is SIGNOFF PASS is signed off. `make signoff` runs
signoff/headstage_sky130.toml and signoff/headstage_sg13g2.toml, and fails if either fails. What
is not met yet,
and every part of the plan not built yet, is listed in signoff/pending with its reason, and CI
prints that list.

The locked limits in signoff/*.limits.toml are copies of the shared lock and are never edited.

## Layout of the repository

| Path | Contents |
|---|---|
| saunter/ | the tool: kits, specification reader, worst-corner reducer, renderer, ngspice runner, batch evaluation, measure table and ledger, gm/ID tables and their check, the search, command line |
| designs/headstage/ | template, the roles and keys of its sizes files (roles.json), hand equations, and per kit the sizes, the search's variables, the rendered netlist and the gm/ID plan and tables (doc/saunter.md) |
| benches/headstage/ | ngspice decks, shared by signoff and saunter |
| views/headstage/ | the hand-over views: the xschem symbol and its testbench, the symbol's picture, the Verilog-A model, and per kit the LEF abstract and the model's parameters (doc/headstage.md, Views) |
| layout/ | the Magic generator for SKY130 (layout/sky130/) and the KLayout generator for SG13G2 (layout/sg13g2/), each drawing the roles and keys of designs/headstage/roles.json, its LEF writer (lef.tcl) and Magic's own flat extraction, the guard-ring check of both kits, and the ramp check on our own extraction (`make ramp-check`, `make ramp-check-sg13g2`), which stands in where signoff cannot extract a faulted layout |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | unit tests; tests/cases/ for inputs we write, tests/fixtures/ for files taken from elsewhere, tests/faults/ for the planted faults |
| scripts/ | the batch benchmark (doc/saunter.md, Speed), the CI budget's tables (doc/saunter.md, CI budget: ngspice time by bench of a signoff run, two runs' transient figures side by side, and a bench deck rerun in a signoff run's own decks), the noise contributions by device from a noise bench log, the floorplan picture of a built GDS (`make floorplan`), the symbol's xschem testbench run (`make symbol-bench`) and its picture (`make symbol-png`), and the crossing study of both kits outside CI (`python scripts/crossing_study.py`, doc/saunter.md) |
| doc/ | the headstage's datasheets for both kits with the SG13G2 floorplan picture, saunter's description, the design review table, the SKY130 search run (doc/search/sky130A/: report, front and plot) the crossing study's tables (doc/crossing/) and the transient benches' figures and times before and after the CI-time change (doc/ci/) |

## Packages

The Python packages are Jinja2, pymoo (NSGA-II), NumPy, Matplotlib (the front's plot),
pytest and pytest-xdist (the tests on every core), pinned in pyproject.toml. The EDA tools and the
kits are the machine's own and are not installed by the project.
