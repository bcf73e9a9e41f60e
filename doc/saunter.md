# saunter: measuring a sized design

saunter measures a sized design at every locked corner with its own batch ngspice runs, and
judges every row of the specification the way signoff does. A batch holds any number of
candidate sizings. Each bench runs once per corner for the whole batch, in a deck that loads
the kit's models once and steps through the candidates with `alterparam` and `reset`. The
search and the measurement of the committed sizes both use it.

## Commands

| Command | What it does |
|---|---|
| `saunter render designs/headstage --kit sky130A` | writes the sized netlist from the template and sizes.toml |
| `saunter search designs/headstage --kit sky130A` | the NSGA-II search over the design's variables file (the main job, `make size`; see Search) |
| `saunter sim designs/headstage --kit sky130A` | the committed sizes through `signoff sim` on the schematic at tt, bench by bench |
| `saunter measure designs/headstage --kit sky130A` | the committed sizes at every locked corner, and 30 mismatch samples at tt, with saunter's own runs |
| `saunter model-params designs/headstage --kit sky130A` | writes the Verilog-A model's parameters per corner (views/headstage/KIT/model.toml) from the figures of a sign-off run (`make model-params` for both kits) |
| `saunter model-bench --kit sky130A` | the model bench, which signoff runs as a command at each corner (doc/headstage.md, Views) |
| `saunter check-sizes designs/headstage --kit sky130A` | the check of a sizes file alone (`--file` for another file), and with `--json` the checked sizes for the Magic generator |

`--kit ihp-sg13g2` names the other kit in each of them. `make measure` runs `saunter measure` for
both kits, and `make check` runs it after the tests and the gm/ID check. It writes these files
into one folder under build/saunter/headstage/, which it empties first. The folder is named
after the kit (sky130A) for the committed sizes and after the kit and the sizes file for another
one (sky130A-seed for `--sizes seed.toml`). `--wiring`, `--netlist` and `--crossing` add -wiring,
-netlist and -crossing to the name in that order (sky130A-netlist-crossing).

| File | Contents |
|---|---|
| headstage.spice | the netlist rendered from the sizes file, which is the one measured unless `--netlist` names another |
| measure.md, measure.csv | every row at every place (corner, corner and condition, or sample), the worst value, where it was found and the verdict; the Monte Carlo rows with their statistic, sample count and seeds |
| ledger.md, ledger.csv | one line for every ngspice run: deck, corner, candidates, seed, exit status, figures read, seconds and any problem |
| runs/ | each run's deck, .spiceinit and log, one folder per run |

| Option | Default | Meaning |
|---|---|---|
| `--corner NAME` | every locked corner | measure at this corner only (repeatable) |
| `--bench NAME` | every bench of the configuration | run this bench only (repeatable) |
| `--no-samples` | samples on | leave out the mismatch samples |
| `--workers N` | 2 | ngspice processes at once, each with one thread |
| `--max-runs N` | 200 | refuse a batch that needs more ngspice runs than this |
| `--sizes FILE` | sizes.toml | measure this sizes file of the design's kit folder instead, such as seed.toml |
| `--wiring` | off | add the budget's wiring on IN to the cell as capacitors, as the search does (see Search) |
| `--netlist PATH` | the template | measure this fixed netlist, such as signoff's extracted cell, in place of the rendered template; the sizes file still gives the operating values, and `--wiring` is refused with it |
| `--crossing` | the locked corners | measure at the crossing study's four corners (saunter/crossing.py) instead, without mismatch samples; `--corner` then names a crossing |
| `--out FOLDER` | build/saunter | where the design's folder goes |

Every input is checked before the output folder is touched (Checks of the inputs), so a refusal
leaves the last result as it was. The ledger is written even when runs fail. The command exits
with 1 when a run failed or a row has no value, and with 2 when an input is refused. Rows that
are measured and missed are printed and leave the exit status at 0, because they belong to the
design. The mismatch samples run at tt, so `--corner` without tt drops the sample rows
(offset_sigma) with a note that says so.

The whole measurement of the committed headstage takes 66 runs: the 12 deck benches at 3 corners
and 30 mismatch samples of the offset bench at tt. The model bench is signoff's own and adds
none. At commit bb29a16, before the quiescent bench, it took 63 runs and 63 s on two workers
(`saunter measure` on this machine).

### Checks of the inputs

render, measure, search, hand.py's writer and both layout generators hold a sizes file to one
check (saunter/sizes.py). The design's roles.json, beside its template, lists every table the
template reads with its kind (pfet, nfet, resistor, capacitor, trim) and the kind's keys, the
device class each kind takes, the one optional table (switch_in), and the keys of [operating].
The kit is the one whose folder holds the file.

| Value | Refused when |
|---|---|
| a table or key | missing, or not in roles.json |
| fingers, units, bits | not a whole number of at least 1 (2.0 and true too) |
| w, l | not a length in um above 0, off the kit's 5 nm grid, or under the least the kit draws for the model |
| model | not a transistor, resistor or MIM capacitor of the kit, or of the wrong class for its role (a pfet as the mirror) |
| a resistor's w on SKY130 | not a width the kit has a generator for (0.35, 0.69, 1.41, 2.85 and 5.73 um for res_xhigh_po) |
| operating.ibias_ua, trim_step | not above 0 |
| operating.vcm, swing_low, swing_high | not between the rails, or swing_low not below swing_high |
| operating.trim_code | not a whole number from 0 to 2^bits - 1 |

The least sizes come from the kit's own files: on SKY130 the wmin and lmin of each device
generator in Magic's sky130A.tcl, on SG13G2 the PCells' minW, minL and minLW in
sg13g2_tech.json. The message names the file, the key, the value and the reason, such as
`designs/headstage/sky130A/sizes.toml: sizes: cc.units = -9: not a whole number of at least 1`.
The bounds of the model bins are not checked yet, so a size inside the generators' least
sizes that no model bin covers (the SKY130 mirror at L = 40 um) still passes this check and
stops in ngspice.

measure and search check every input before they touch their output folder: the design folder
and its template, the sizes file (a bare name in the kit folder, since the template takes the
kit's device lines from that folder), the configuration and its corners, the benches, the
variables file with its margins, and the run count against `--max-runs`. An unknown bench is
refused with the benches saunter runs, and a command bench of the configuration (model) is named
as one that only signoff runs. Each refusal is one line on stderr with exit 2 and no traceback.
tests/cases/refusals/cases.toml holds a case for each mistake, on both kits where the kit
matters, and tests/test_refusals.py asserts the line, the exit status and that an earlier
measure table, search report and netlist are left as they were.

## The specification

`saunter.spec` reads a signoff configuration (signoff/headstage_sky130.toml) with the locked
limits file that it includes. Locked rows and the project's own rows are both read, with their
`at` conditions, samples and statistic, and so are the corners, the benches and the `[spice]`
options and includes (the operating point of the sizes). A configuration with `[spice]` osdi or
init lines is refused, because saunter does not pass them on yet. A bench that signoff runs as a
command (the model bench) is read, but saunter does not run it, because the command needs
signoff's extracted netlist and header. Its rows are set apart, and measure.md lists them under
"Rows that signoff alone judges".

When it loads, it recomputes the ramp's nominal value, I*T/C_F = 5 pA * 62.5 us / 0.6 pF =
0.520833 mV, and refuses a file whose ramp rows (ramp, ramp_low and ramp_high) are not 5 %
either side of it.

## Kits

`saunter.kits` writes, for each corner, the model lines that signoff writes into its own decks.
For sky130A these are the `.param` and `.include` lines of the combined library's section
(tt_mm and the like for mismatch), with the passive corner swapped in. For ihp-sg13g2 they are
the `.lib` sections of the corner libraries and the bond-pad models. The `.spiceinit` lines
are the same as signoff's (`ngbehavior=hsa` on sky130A, the compiled PSP models on ihp-sg13g2).
tests/test_kits.py runs `signoff sim` at every locked corner of both kits, and with mismatch,
and compares the lines.

## How a batch runs

A candidate is a set of design variables, such as `{"pair.fingers": 20, "operating.ibias_ua":
0.3}`. Every number of sizes.toml is a variable except `model` and `bits`. The `[operating]`
values map to the benches' parameters (`ibias_ua` becomes `ibias` in amperes). A variable that
sizes.toml does not have is refused before anything runs.

For each bench and corner saunter writes one deck. It contains the kit's model lines, the
configuration's options, the corner's supply as `.param vdd`, the design's variables as
`.param`, the parametric netlist, and the bench's own netlist. The control block then repeats
for every candidate: `alterparam` for every variable, `reset`, the bench's own control lines,
and `destroy all`. Marker lines before and after each part tell whose figures follow.

Mismatch samples run one process each, with mismatch on and `.option seed=k` for sample k, as
signoff does. A run keeps its draw across `alterparam` and `reset`, so every candidate of a
batch sees the same mismatch in a sample.

Some details were needed to make the figures equal to signoff's:

- Widths and lengths stay literal in the parametric netlist. ngspice picks a different model bin
  when `l` is an expression. For example, pfet_01v8_lvt with l = 1 um takes the bin from 1 um up
  with `l=1.0` and the bin below it with `l={1.0}`, and the pair current differs by 0.5 %. With
  expressions, the systematic offset at ss_hot read -7.88 mV against signoff's -7.96 mV.
  Candidates that differ in a width or a length therefore run in decks of their own, one per
  geometry. Finger counts, capacitor units and the operating values are stepped freely.
- The temperature is `.temp {saunter_temp}`. A row with `at = {temp = 27}` sets the parameter
  with `alterparam`, so it survives the `reset` calls inside the bench. The leak bench runs at
  27 C and at 85 C at every corner.
- A bench's own parameter that its control block changes (`lp_reset`, `nz_current`,
  `rp_current`) is set back to its deck value before the next candidate.
- Every parameter is defined once in a deck. signoff adds spare parameters to get round an
  ngspice fault with parameters defined twice. saunter refuses a bench that defines a
  design variable, the temperature or a model parameter, and drops the benches' own `vdd`.

A candidate's figures from one bench are withheld, and the candidate gets a problem, when
that part of the output has an error line, a failed measure, a garbled or non-finite figure, or
no end marker. A run that exits with an error, hangs or cannot start fails every candidate it
holds. A row without a value at one of its places is failed, so a failed run never reads as a
zero or a pass.

The number of runs is known before any starts. A batch that needs more than the limit is
refused. Each run has its own folder, one ngspice thread and a fixed seed. The time-out is a
guard against a hung ngspice only (900 s for each candidate of a run).

### One deck for all benches

The plan asked for every bench of the search to be merged into one deck per corner, so that the
models load once per corner. saunter can do this (`merged` in `saunter.evaluate`). It refuses a
merge where two benches share an element, a node or a parameter with different values, or
where other dot cards differ, and it keeps one copy of shared include files and subcircuits.
But with the combined models that signoff uses, a model load costs about 0.4 s, not the 7 s
that the plan assumed. In a merged deck every analysis also solves every bench's circuit. So the
merged deck is slower, and saunter runs one deck per bench and corner by default (see Speed).

## Verdicts

`saunter.worst` takes every value printed under a row's figure at every place the row needs. A
row with a lower limit takes its least value, a row with an upper limit its greatest, and a
two-sided row both, with the worst the one nearer its limit. A missing place, a missing figure,
an empty list or a value that is not finite fails the row. A value that meets a lone upper limit
only by being negative fails too, as in signoff. For sample rows, `sigma` is the sample standard
deviation (n - 1), which is what signoff's offset_sigma of 1.1346 mV comes from; the population
deviation of the same 30 values is 1.1155 mV. Stretch rows get verdicts but gate nothing.

The planted fault reducer_swapped (tests/faults/reducer_swapped.patch) swaps min and max in the
reducer, and `make verdict-tests` must fail on it. It runs in every `signoff run`.

## Agreement with signoff

Every row of the committed headstage was run at tt, ss_hot and ff_cold by saunter and by
`signoff sim --schematic`, one bench at a time, with the code of commit bb29a16 (the function behind
tests/test_agreement.py, run once for the three corners). Every figure agreed to the digits
printed, except those that ride on trnoise, which draws anew on every run:

| Row | Corner | signoff | saunter | Difference |
|---|---|---|---|---|
| ramp_low | tt | 0.5220 mV | 0.5221 mV | +0.02 % |
| ramp_low | ss_hot | 0.5299 mV | 0.5300 mV | +0.02 % |
| ramp | ff_cold | 0.5399 mV | 0.5400 mV | +0.02 % |
| ramp_low | ff_cold | 0.5396 mV | 0.5395 mV | -0.02 % |
| reset_kick | tt, ss_hot, ff_cold | 37.986, 37.419, 38.416 mV | 37.977, 37.423, 38.406 mV | -0.03 % to +0.01 % |

offset_sigma at tt over 30 samples reads 5.0016 mV from both. On the schematic, `m=` gives all
fingers of a device one draw, so this figure is about four times the extracted one (1.13 mV).
Leakage at 27 C reads the benches' numerical floor (0 to 0.22 fA) in both, not a current.

tests/test_agreement.py holds ss_hot to this in CI on both kits: every row within 1 % (gain
within 0.1 dB), leakage at 27 C within 0.01 pA and cds_residual within 10 uV. The SG13G2 run
is in doc/headstage_sg13g2.md. A second test holds offset_sigma
at tt within 1 %. On the schematic, the trim code reads 15 at ff_cold (and misses the project's
1 to 14 row) because the schematic lacks the 25 fF of wiring from IN to FB. After extraction it
reads 13.

## Speed

scripts/batch_benchmark.py evaluates 16 candidates of one geometry (four bias currents times
four pairs of pair fingers and Miller units) with the search's benches (op, ac, loop, noise,
leak and offset) at the three locked corners, in three ways. We ran it once, at commit bb29a16,
on this machine (8 cores) with two workers, while other work used about two more cores.

| Way | Wall time | ngspice starts and model loads |
|---|---|---|
| saunter's batch, one deck per bench and corner | 99.6 s | 18 |
| one process for each candidate, bench and corner | 181.8 s | 288 |
| one merged deck with all six benches, tt alone | 543.9 s | 1 |

The batch is 1.83 times as fast as the single runs, and its 51456 figures are equal to theirs
to the last digit printed. Our goal was ten times. That goal was set for a model load of about 7 s;
with the combined models that signoff uses the load is about 0.4 s a process, so batching saves
little, and most of each single run is the analyses themselves. The goal is no longer held open:
the search's own benchmark lines in its report.md (evaluations per minute, and the share of ngspice
time spent loading models) now show where the time goes in every search run (10.2 evaluations per
minute and 13 % loading in doc/search/sky130A/report.md). The batch spends about 66 s of one worker on a corner, and the merged deck
took 544 s for the same corner, eight times as long, because each of its analyses solves the
circuits of all six benches.

## CI budget

CI runs `.ci/run` on two cores and must end within 60 minutes. Each cell of the chain (cds,
filter and tile) adds a signoff configuration on both kits, so this section keeps the two-core
time of every step and configuration, what the transient benches cost, and what is left for the
six configurations to come.

### Where the time goes

Both runs below are `.ci/run` on a clean clone with a copy of ../shared beside it and an empty
HOME, held to two cores of this machine with `taskset -c 0,1` while other work ran on the other
six cores. The class-AB output stage's closing note gave 3092 s on two cores for the tree of
fe96686; the same tree with the cds lock copies (664e9b4) took 1947 s here, so timings move by a
factor of 1.6 between machines and runs, and the budget below keeps a margin for it.

| Step | 664e9b4 (s) | bcc2a35 (s) |
|---|---:|---:|
| render, layout, views | 37 | 38 |
| test | 320 | 202 |
| gmid-check, layout-check | 2 | 2 |
| measure | 86 | 56 |
| search-short | 100 | 61 |
| signoff, both configurations | 1399 | 900 |
| .ci/run in all | 1947 | 1262 |

| Configuration | spec check, 664e9b4 (s) | faults check, 664e9b4 (s) | spec check, bcc2a35 (s) | faults check, bcc2a35 (s) |
|---|---:|---:|---:|---:|
| headstage_sky130 | 595 | 135 | 245 | 88 |
| headstage_sg13g2 | 536 | 132 | 461 | 105 |

The spec check runs two ngspice processes at once. The ngspice seconds of each bench and corner,
664e9b4 / bcc2a35 in each cell, from scripts/bench_times.py on the same runs (doc/ci/KIT.md has
them as the script prints them), add up to 1160 / 465 s on SKY130 and 1048 / 891 s on SG13G2:

| Bench | SKY130 tt | SKY130 ss_hot | SKY130 ff_cold | SG13G2 tt | SG13G2 ss_hot | SG13G2 ff_cold |
|---|---:|---:|---:|---:|---:|---:|
| ramp | 134 / 32 | 134 / 33 | 132 / 32 | 162 / 137 | 152 / 135 | 135 / 220 |
| slew | 105 / 54 | 115 / 53 | 125 / 53 | 36 / 41 | 36 / 37 | 39 / 39 |
| settle | 60 / 11 | 55 / 10 | 58 / 10 | 44 / 11 | 45 / 10 | 53 / 14 |
| cds | 24 / 6 | 23 / 6 | 22 / 7 | 23 / 8 | 23 / 6 | 22 / 16 |
| model | 19 / 19 | 20 / 18 | 28 / 17 | 21 / 21 | 22 / 23 | 23 / 20 |
| loop | 13 / 11 | 15 / 14 | 7 / 6 | 27 / 15 | 10 / 6 | 29 / 15 |
| noise | 11 / 11 | 11 / 12 | 11 / 11 | 21 / 16 | 12 / 11 | 18 / 17 |
| offset | 1 / 1 | 1 / 1 | 1 / 1 | 2 / 2 | 0 / 1 | 1 / 1 |
| offset, 30 samples at tt | 19 / 18 | | | 40 / 40 | | |
| leak, 27 C and 85 C | 2 / 2 | 2 / 2 | 2 / 2 | 8 / 5 | 6 / 4 | 4 / 3 |
| op, ktc, ac, quiescent | 4 / 4 | 4 / 4 | 5 / 5 | 13 / 8 | 4 / 5 | 15 / 7 |

The SG13G2 ramp runs as before, and its ff_cold run took 220 s in the second run against 135 s
for the same 21309 time points in the first, most likely slowed by the other work on the
machine. The test
step runs on pytest-xdist with one worker a core; each test file stays on one worker, because a
file's tests share its module's build folders. Its slowest parts on two cores (pytest
`--durations` at commit 1983e39, 251 s in all for 820 tests) are the search's determinism run
(77 s), the agreement of saunter with `signoff sim` on both kits (55 s and 36 s), and the
per-role layout builds and LVS runs of both kits (45 s and 39 s).

### What the transient benches do now

| Bench | Change | Why it holds the figures |
|---|---|---|
| ramp | largest time step from the kit's benches/headstage/KIT/transient.sp: 100 ns on SKY130, 20 ns on SG13G2 as before; each ramp read in millivolts from its own start level | SKY130's ramp_mv moves by at most 0.08 % from 10 to 1000 ns; SG13G2's moves by up to 3 % with the step and has no value it settles to (signoff/pending, saunter:probe:sg13g2_ramp_time_step) |
| settle | 100 ns instead of 20 ns | the settle times move by at most 0.9 % |
| cds | 100 ns instead of 20 ns | the kT/C amplitude comes from .noise and does not move; the residual, a few uV against 100, moves by up to 2.2 uV |
| slew | VCM swept in 25 mV steps and then in 5 mV steps over the first coarse step where OUT lags, 33 to 40 points instead of 122; the transient keeps its 5 ns | the sweeps find the same 5 mV level at every corner of both kits; at 10 or 20 ns SKY130's fall (16 to 18 V/us, 15 ns from 10 to 90 %) moved by 2.0 % |

The ramp's old read took OUT at each end of a ramp through `meas`, which keeps seven digits, so
near the top of the swing (1.55 V on SKY130) one step of the figure was 1 uV, 0.19 % of the ramp.
The sweeps of the slew bench need gmin stepping at nearly every point (110 of 122 on SKY130),
which is what made them slow; neither itl2, abstol, vntol nor pivrel changed that.

KLU (`.options klu`) stays out. It selects the solver when the deck is read: `option klu` in the
control block left the solver at Sparse (its log says so), and `.if` does not guard `.options`.
With it, a deck's .noise and .ac print nothing, so it could serve only slew and settle, which
have neither. There it ran SKY130's slew transient 2.6 times faster with the same figures to
seven digits, but SG13G2's 20 % slower with singular-matrix warnings on an r3_cmc resistor node,
and a bench deck serves both kits.

### The figures before and after

Every toleranced figure that a changed bench prints, against the old bench's. The sign-off
runs are those of the tables above; "one extraction" is the old ramp deck of 664e9b4 run in the
second run's own decks on its extracted cell (scripts/rerun_bench.py). doc/ci/KIT.md holds every
printed figure of both comparisons.

| Figure (tolerance) | SKY130, sign-off runs | SKY130, one extraction | SG13G2, sign-off runs | SG13G2, one extraction |
|---|---|---|---|---|
| ramp, ramp_low, ramp_high (0.1 %) | -0.114 to +0.048 % | -0.114 to +0.048 % | -0.144 to +0.418 % | -0.028 to +0.057 % |
| trim_code (equal) | equal | equal | equal | equal |
| reset_kick (2 %) | -0.48 to -0.29 % | -0.49 to -0.35 % | +0.015 to +0.044 % | +0.038 to +0.041 % |
| kT/C amplitude, ramp and cds (1 %) | 0.000 % | 0.000 % | 0.003 % at most | 0.000 % |
| slew, rise and fall (2 %) | 0.000 % | | 0.000 % | |
| reset_settle (2 %) | -0.23 to +0.70 % | | -0.33 to +0.90 % | |

The entries past 0.1 % come from the runs, not from the benches:

- SKY130's ramp_high at ss_hot read 0.52 mV before, one step of the old read, and 0.51941 mV now.
  With the new read at the old 20 ns step the same extraction gives 0.51959 mV, so the step
  itself moved it by 0.036 %; over all corners the read alone moved the ramps by at most 0.08 %
  and the step alone by at most 0.036 % (doc/ci/sky130A.md).
- SG13G2's ramps differ between the two sign-off runs by up to 0.42 %, because each run extracts
  the layout anew and Magic numbers the nets differently, and the SG13G2 ramp is that sensitive
  to the arithmetic. The old deck on the second run's extraction reads the same ramps as the new
  one within 0.06 %.

### What is left for the chain

The unit a chain bench is built from is one 62.5 us period of transient on the extracted
headstage: about 3.3 s of one core on SKY130 and 4 s on SG13G2 at a 100 ns step (the second
run's SKY130 ramp and cds benches and SG13G2 cds bench, less their .noise runs), and about 14.4 s
on SG13G2 at its 20 ns ramp step.

| Item | Two-core seconds |
|---|---:|
| the limit | 3600 |
| a margin of 10 % for the machine | 360 |
| the headstage's .ci/run today (bcc2a35) | 1262 |
| left for six configurations | 1978 |
| each of cds, filter and tile on each kit | 330 |

A configuration's 330 s of two cores are about 660 s of ngspice, or 200 periods of extracted
transient at a 100 ns step on SKY130 (160 on SG13G2), spread over its benches, corners and
faults. On a machine as slow as the one that measured 3092 s, the headstage would take about
2000 s and each configuration would get about 205 s there, the work of 130 s here, so a chain
bench is best held to a few tens of periods.

## Crossing study

The crossings are the corners that the specification's ranges allow beyond the three locked ones
(the plan, specification). saunter/crossing.py names them for each kit:

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | nominal | 0 C | typical |
| ff_hot_low | ff | 90 % of nominal (1.62 V, 1.08 V) | 85 C | typical |
| ss_low_rc | ss | nominal | 85 C | low R and C (SKY130 low, SG13G2 bcs) |
| ff_high_rc | ff | nominal | 0 C | high R and C (SKY130 high, SG13G2 wcs) |

The two passive crossings keep the temperature of the locked corner of the same process and turn
its passives the other way. scripts/crossing_study.py runs the study for a kit: it builds the
layout, has signoff extract it (`signoff run --only pex`), and measures every deck bench of the
configuration on that extracted cell with `saunter measure`'s evaluation (`--netlist`,
`--crossing`), two workers, one thread a run and no mismatch samples. The model bench is a signoff
command bench, so the script runs it itself at each crossing, with the model's parameters taken
from that crossing's own ramp, trim code, gain, bandwidth and supply current, as model-params takes
them from a sign-off run. It also checks that OUT lies inside the declared swing at the operating
point of every DC bench (`crossing.outside_swing`). It writes doc/crossing/KIT.md, which the
datasheets quote.

The study is not part of CI: one kit takes about 1600 s of ngspice time, 15 minutes on two
workers.

## Search

`saunter search` sizes a design by NSGA-II (pymoo 0.6.2) over the variables that
designs/headstage/KIT/variables.toml lists. Every figure that a verdict uses comes from saunter's
batch ngspice runs, never from a model of the optimiser. The two objectives are the supply current
and the input noise at 10 kHz, each at its worst locked corner. The constraints are the binding
rows of the benches that the loop runs, at every locked corner.

### The variables file

| Table | Contents |
|---|---|
| [search] | seed, population, seed neighbours in the first population, budget in evaluations, workers, noise margin of the winner, contenders a round and rounds, and the tie in current that the stretch rows break |
| [widths] | the finger width of each device class, which must agree with the gm/ID plan and with the seed |
| [layout] | the generator's roles file, the grid, the finger multiples and the values the layout allows (Rz widths the kit draws) |
| [variables] | each variable, with its values as a list or as least, most and step |
| [margins] | optional: for a binding row, how far beyond its limit the schematic must read, in the row's unit (reset_phase_margin = 10.0 deg on SKY130) |

Every other size is the seed's (seed.toml). A candidate is an index into each variable's values,
so finger counts stay whole and every width and length stays on the list. The file is refused
before anything runs where a variable is not a role and key that designs/headstage/roles.json lists,
is not a design variable of the seed, is a fixed finger width, or has a value that breaks the
layout's rules (a count under 1 or not whole, a length off the 5 nm grid, pair fingers that are
not a multiple of four, an Rz width the kit does not draw). Each value is also put into the seed
and passed through the check of a sizes file (Checks of the inputs), so a length under the
kit's least is refused there. It is refused too where the seed's
value is not one of the variable's values, or where a margin is not a number of 0 or more.
tests/cases/search/refused.toml holds those cases. A margin that names no binding row of the
configuration is refused as well, once the search has read the configuration and before the
output folder is touched.

The bias, the tail and the second-stage load keep one length (4 um) because they mirror the
reference. The switches, C_F and its trim are not variables, since the leakage and the ramp rows
set them.

### The loop

The first population holds the seed, then twelve of its neighbours (one to three variables moved
by one or two steps), and the rest drawn over the whole space. With random draws alone, the seed
stayed the one feasible point for two generations, and four generations (96 evaluations) gave
three (a run at commit cdaed19, stopped there). Every
candidate runs the benches op, ac, loop, noise, leak and offset at the three locked corners. A
candidate's constraint for each binding row is how far its worst value lies beyond the limit, as
a fraction of the limit (0.05 for 63 nV/rtHz against 60). A candidate with a run problem or a
missing figure gets every constraint at 1000. The stretch rows of those benches
(unity_gain_bandwidth, leakage_hot, systematic_offset, input_noise_1k and inband_current_noise)
add up to a stretch score in the same units.

Extraction takes from some rows what the schematic cannot show, so [margins] draws a binding
row's limits in by its margin for every verdict of the search, both the loop's constraints and
the contenders' checks. On SKY130 the reset-mode phase margin must read at least 55 deg on the
schematic against the row's 45 deg, because extraction took 5.7 deg from the hand sizes and
6.9 deg from point 261 of the run at a47cabf, both at tt (as the variables file notes). The
winner's measure table judges every row at its own limit, and report.md names each margin.

A candidate that has run once is not run again. The budget counts the candidates that ngspice
runs, and a generation whose new candidates would pass it is not run. Candidates are drawn by the
seeded optimiser and told back in their own order, whatever run finishes first.

The schematic has none of the layout's wiring on IN, so the search puts the budget's figures
into the cell as capacitors: 25 fF from IN to FB and 1 fF a trim unit from IN to its plate. With
them the seed's trim code on the schematic comes out as the extracted layout's:

| Corner | trim_exact, schematic with the wiring | trim_exact, extracted layout | Code |
|---|---|---|---|
| tt | 6.72 | 6.73 | 7 |
| ss_hot | 1.57 | 1.56 | 2 |
| ff_cold | 13.42 | 13.39 | 13 |

The schematic column is one ramp run of the seed at commit cdaed19; the extracted column is the
sign-off run of doc/headstage.md. Without the wiring the seed reads code 15 at ff_cold and misses
the trim_code row.

### The winner

Once the loop ends, the feasible points whose noise is at least 5 % under the limit (57
nV/rtHz) are ordered by current, cheapest first. Points within 1 % of the same current are
ordered by their stretch score. Four at a time, for at most three rounds, they run the rest of the
configuration's benches (ktc, ramp, settle, slew, cds and quiescent) at the three corners. The
winner is the first that meets every binding row of the configuration, with its margin, at every
corner. It then runs the 30 mismatch samples of the offset bench at tt, and its measure table
holds every row.

### The SKY130 run

The committed variables ran once at commit c769a9b with `make size` (two workers, on this
machine with little other work). Its report, front and plot are doc/search/sky130A/report.md,
front.csv and front.png, and its winner is the committed designs/headstage/sky130A/sizes.toml.

| Figure | Value |
|---|---|
| evaluations | 277 of the budget of 288, in 13 generations (the 14th would have passed it) |
| failed evaluations | 1 (the loop bench did not converge at ss_hot) |
| feasible on the loop's binding rows | 119 |
| points on the front | 14, from 3.363 uA at 59.85 nV/rtHz to 3.985 uA at 54.71 nV/rtHz |
| winner | point 265: 3.736 uA and 56.56 nV/rtHz at ss_hot, 5.7 % under the noise limit |

The winner draws the seed's current. Every cheaper point of the front has less than 5 % of
noise margin: the nearest, point 264, draws 3.7358 uA at 57.15 nV/rtHz, and the cheapest 3.363 uA
at 59.85 nV/rtHz. No point of the front reaches our goal of 10 %; the quietest, 3.985 uA at 54.71
nV/rtHz, has 8.8 %. Against the seed the winner has one finger of the second stage instead of
two, Rz of 38 um instead of 23 and the same Cc. On the schematic its systematic offset reads
-6.96 mV at ss_hot against the seed's -7.96 mV, and its reset-mode margin 56.0 deg against the
seed's 49.8 deg (at ff_cold). A first run at commit a47cabf, before the margin on the reset-mode
phase margin, chose 3.587 uA (point 261), whose reset-mode margin came out at 45.8 deg after
extraction.

Benchmark of that run: 277 evaluations in 1633 s of wall time, 10.2 evaluations a minute. Its
1984 ngspice runs took 3151 s of worker time, and 13 % of it went on loading models (each run
charged with the time that a deck loading only its corner's models took at the start of the
search, 0.18 to 0.25 s).

### Outputs

A search writes these under build/saunter/search/DESIGN/KIT/:

| File | Contents |
|---|---|
| report.md | settings, evaluations, failed evaluations and why, the binding rows missed in the loop, the contenders and the winner against the seed, with the time and the share of ngspice time spent loading models |
| front.csv, front.png | the Pareto front of current against noise among feasible points, and its plot beside every point |
| points.csv | every evaluated point with its objectives, stretch score, the rows it missed and its variables |
| sizes.toml, headstage.spice, operating.sp | the winner's sizes, its netlist and operating point |
| measure.md, measure.csv | the winner's rows at every corner and over the samples, on the schematic with the wiring |
| ledger.md, ledger.csv, runs/ | one line and one folder for every ngspice run |

The command exits with 1 when there is no winner or the winner's table misses a binding row or
lacks a figure, and with 2 when the variables file, the configuration or the kit is refused.
The winner goes into the design's sizes.toml by hand, with a review of its report.

### Determinism

The same seed and budget give the same points, front and winner. tests/test_search.py runs the
small search of tests/cases/search/small.toml (three variables, six evaluations, tt) twice and
compares points.csv, front.csv and the winner's sizes. A second seed gives another first
population. The ramp bench's kT/C source is trnoise, which draws anew on every run, so the
winner's ramp figures move in their last digit from run to run; the front does not depend on
them. `make check` also runs a short search of the committed variables (eight evaluations, all
corners) as a step of its own.

## gm/ID tables

The search sizes transistors by gm/ID, so it needs each device's current density, gain,
capacitance and noise as functions of gm/ID at every locked corner. `saunter gmid` sweeps these
figures from the kit's own models and writes them as tables, which are committed with the design.
The plan of each sweep is designs/headstage/KIT/gmid.toml, and the tables are in
designs/headstage/KIT/gmid/, one file per device (MODEL.csv) and passives.csv.

Every device has one finger width, and the tables, the design and the layout all use it. Sizing
chooses lengths and finger counts, never the width of a finger, so a device is a whole number of
table fingers and its current and capacitance scale exactly with the count.

| Kit | Device | Finger width (um) | Lengths (um) | abs(VDS) (V) | Used for |
|---|---|---|---|---|---|
| sky130A | sky130_fd_pr__nfet_01v8 | 1.5 | 0.15 0.5 1 2 4 8 20 | 0.9 | mirror |
| sky130A | sky130_fd_pr__pfet_01v8 | 2.0 | 0.15 0.5 1 2 4 8 | 0.9 | bias, tail, second-stage load |
| sky130A | sky130_fd_pr__pfet_01v8_lvt | 8.0 | 0.35 0.5 1 2 4 8 | 0.9 | input pair |
| sky130A | sky130_fd_pr__nfet_g5v0d10v5 | 8.0 | 0.5 1 2 4 8 | 0.9 | second stage |
| ihp-sg13g2 | sg13_hv_pmos | 5.0 | 0.45 1 2 4 8 | 0.6 | input pair |
| ihp-sg13g2 | sg13_lv_nmos | 1.0 | 0.13 0.5 1 2 5 10 20 | 0.6 and 0.3 | mirror, whose drain sits near 0.3 V |
| ihp-sg13g2 | sg13_lv_pmos | 1.0 | 0.13 0.5 1 2 5 8 10 | 0.6 | bias, tail, load |
| ihp-sg13g2 | sg13_hv_nmos | 1.0 | 0.45 1 2 5 | 0.6 and 0.3 | second stage (at a low output), reset switch S1 |

VGS runs from 0 to the supply in 25 mV steps. VSB is 0 because every table device of the design
has its body at its source, but the plan takes a list. Each run uses the locked corners of the
kit's limits file (tt at 27 C, ss_hot at 85 C, ff_cold at 0 C) with the model lines that signoff
writes, passive corners included, and `.option gmin=1e-15`.

### Commands

| Command | What it does |
|---|---|
| `saunter gmid --kit sky130A` | sweeps the plan at every locked corner and writes the tables (`make gmid` does both kits) |
| `saunter gmid --check --kit sky130A` | checks the committed tables in fresh operating points (`make gmid-check` does both kits, and `make check` runs it after the tests) |

The design is designs/headstage unless another is named. `--workers N` (default 2) sets the ngspice
processes at once, each with one thread, and `--out` (default build/saunter) holds one folder per
deck under gmid/headstage/KIT/. A sweep writes nothing unless every deck gave every figure, so a
failed run leaves the committed tables as they were.

### How a sweep runs

There is one deck per device and corner. It holds one finger of every length at every VDS and
VSB, with one gate source for all, and steps VGS with `alter`. At each step it runs an operating
point for ID (through a sense source on the drain) and vth, an AC run at 1 MHz with the gate
driven for gm and cgg, an AC run with the drains driven for gds, and a `.noise` run of each finger
at 1 kHz and 10 kHz, whose drain current is read through a current-controlled voltage source.

We read gm, gds and cgg at the terminals because the models' operating-point values leave out
parts that a circuit sees. For nfet_01v8 at L = 0.15 um and VGS = 0.97 V, `@m...[gm]` is 3.3 %
above the terminal gm because of the source resistance, and `@m...[cgg]` reads 1.19 fF against
1.91 fF at the gate pin because it has no overlap capacitance.

A kit takes 15 decks (four devices at three corners, and the passives at each corner). Both sweeps
were run on this machine with two workers at commit 7b334aa. The SG13G2 plan then took the lengths
and drain voltages of the SG13G2 design (sg13_lv_nmos at 20 um, sg13_lv_pmos at 8 um, sg13_hv_nmos
at 0.3 V), and its sweep was run again at commit d5a1339 in 11.1 s. The committed tables are these:

| Kit | Sweep time | Table sizes |
|---|---|---|
| sky130A | 9.0 s | nfet_01v8 127 kB, pfet_01v8 109 kB, pfet_01v8_lvt 109 kB, nfet_g5v0d10v5 90 kB, passives 0.4 kB |
| ihp-sg13g2 | 11.1 s | sg13_hv_pmos 61 kB, sg13_lv_nmos 171 kB, sg13_lv_pmos 85 kB, sg13_hv_nmos 97 kB, passives 0.3 kB |

sg13_lv_nmos is the largest because it is swept at two values of VDS and seven lengths.

### Columns

Each file begins with comment lines that say it was generated by `saunter gmid --kit KIT` from
the plan and must not be edited, with the finger width, the reference current and gmin. Figures
have five significant digits. PMOS figures are magnitudes (source-gate voltage, abs(ID)).

| Column | Unit | Meaning |
|---|---|---|
| corner, l, vds, vsb, vgs | -, um, V, V, V | where the point was taken |
| id_w | A/um | drain current per um of finger width |
| gm_id | 1/V | gm/ID |
| gm_gds | - | intrinsic gain |
| cgg_w | F/um | gate capacitance per um of width, overlaps included |
| noise_1k, noise_10k | V/rtHz | input-referred noise of a device wide enough to carry the reference current (1 uA) at this VGS |
| vth | V | threshold voltage as the model reports it |

The noise is the `.noise` figure of one finger times sqrt(ID/Iref). At a fixed VGS the thermal
and the flicker noise referred to the gate both scale as 1/sqrt(W), so this is the noise of a
device scaled to the reference current. A device that carries I at the same VGS has the table's
figure times sqrt(Iref/I).

### Passives

passives.csv holds one line per corner for the MIM capacitor (sky130_fd_pr__cap_mim_m3_1,
cap_cmim) and the high-resistance poly resistor (sky130_fd_pr__res_xhigh_po at w = 0.35 um, rhigh
at w = 0.5 um). The capacitance of squares of 5 and 20 um, from an AC run, is solved exactly for a
part per area (`mim_area`, F/um2) and a part per um of perimeter (`mim_perimeter`, F/um). The
resistance at lengths of 10 and 40 um, with 10 mV across, is solved for the sheet resistance at
the plan's width (`res_sheet`, ohm per square) and a fixed part for the two heads (`res_fixed`,
ohm). The sheet figure holds at that width only, so `resistance()` refuses any other.

| Kit | Corner | mim_area (F/um2) | mim_perimeter (F/um) | res_sheet (ohm) | res_fixed (ohm) |
|---|---|---|---|---|---|
| sky130A | tt | 1.9995e-15 | 1.5281e-16 | 2581.6 | -212.97 |
| ihp-sg13g2 | tt | 1.5e-15 | 4e-17 | 1619 | 320 |

The fixed part of res_xhigh_po is negative because its model shortens the body by 0.0592 um, which
outweighs the heads. Its sheet resistance at 0.35 um is 2582 ohm, not the nominal 2000 ohm, because
the model narrows the body and adds a current-crowding term below 0.69 um.

### Lookups

| Call | Returns |
|---|---|
| `gmid.load(design, kit_name)` | the Tables, or `gmid.TableError` for a missing, cut, garbled or mismatched file (another kit, plan or width in the header, a row count that disagrees with the plan, a figure that is not finite) |
| `tables.device(model)` | a Table with `.model`, `.width` (um), `.lengths`, `.corners`, `.vds`, `.vsb` and `.reference` (A) |
| `table.lookup(corner, length, gm_id, vds=None, vsb=0.0)` | a Point (vgs, id_w, gm_id, gm_gds, cgg_w, noise_1k, noise_10k, vth) at that gm/ID |
| `table.at_vgs(...)`, `table.at_current(...)` | the Point at a VGS, or at a current per um of width |
| `table.points(corner, length, ...)` | every swept point of one row |
| `tables.mim(corner)`, `tables.mim_capacitance(corner, w, l, units=1)` | (F/um2, F/um), and farads |
| `tables.resistor(corner)`, `tables.resistance(corner, w, l)` | (ohm per square, ohm), and ohms |

`lookup` works on the strong-inversion branch of a row, which runs from its last peak of gm/ID
up to the supply, where gm/ID only falls. `at_current` uses the whole row, because ID rises with
VGS everywhere (the SKY130 second stage sits at 47 nA/um, just below the start of its branch). Some rows have a hump in weak inversion,
and the highest gm/ID there is not a place to bias a device. For example pfet_01v8 at 1 um and tt
reads 30.8 at 0.17 pA/um and VGS = 0.4 V, and its branch starts at 17.4 at 0.925 V. Other rows
with a hump are pfet_01v8 at 0.15 um, at 0.5 to 8 um at ff_cold and all but 2 um at tt, and
nfet_g5v0d10v5 from 2 um up.

A Point is interpolated between the two neighbouring swept points, linearly in the figure that is
looked up. id_w and the noise are interpolated on a log scale and the rest linearly. A gm/ID, VGS
or current outside the row, or a corner, length, VDS or VSB that the table does not hold, raises
TableError, since the tables are never extrapolated. `vds=None` means the first VDS of the plan.

```python
from saunter import gmid

tables = gmid.load("designs/headstage", "sky130A")
pair = tables.device("sky130_fd_pr__pfet_01v8_lvt")

# the committed pair: 16 fingers of 8/1 um, 1.375 uA a side
point = pair.at_current("ss_hot", 1.0, 1.375e-6 / (16 * pair.width))
print(f"gm/ID {point.gm_id:.1f} 1/V at VGS {point.vgs:.3f} V, gm/gds {point.gm_gds:.0f}")

# the fingers that give gm/ID = 20 at the same current
point = pair.lookup("ss_hot", 1.0, 20)
print(f"{1.375e-6 / (point.id_w * pair.width):.1f} fingers, {point.noise_10k * 1e9:.1f} nV/rtHz at 1 uA")
print(f"C_F {tables.mim_capacitance('ss_hot', 7.6, 7.6, units=4) * 1e12:.3f} pF")
```

prints

```
gm/ID 17.9 1/V at VGS 0.306 V, gm/gds 55
74.1 fingers, 24.9 nV/rtHz at 1 uA
C_F 0.549 pF
```

### The check

The plan lists check points for every device, at least five spread over weak, moderate and strong
inversion (gm/ID near the top of the device's branch, about 12 and 6 1/V) and over a short and a
long length, each with a finger count like the design's. For every point and every locked corner
the check looks up VGS and id_w at the point's gm/ID and length. It then builds the device with
the point's fingers at the table's finger width and biases it at that VGS and the table's VDS and
VSB, with every point of a corner in one deck. ID comes from a fresh operating point and gm from an
AC run at 1 Hz. The point passes when ID is within 5 % of id_w times the width times the fingers
and the measured gm/ID is within 5 % of the table's.

The command prints a line for every point and exits with 1 if any point fails or a table cannot be
read. A point that cannot be looked up (a gm/ID off its row at that corner) fails, and so does every
point of a deck that could not be run, crashed, hung or left a figure unprinted.

`make gmid-check` at commit 4e05223 on this machine passed all 144 points (72 a kit). The SG13G2
rows below are from `saunter gmid --check --kit ihp-sg13g2` on the tables of commit d5a1339, which
passed all 75 of its points:

| Kit | Device | Points | Passed | Largest ID error | Largest gm/ID error |
|---|---|---|---|---|---|
| sky130A | sky130_fd_pr__nfet_01v8 | 18 | 18 | 0.45 % | 0.19 % |
| sky130A | sky130_fd_pr__pfet_01v8 | 18 | 18 | 0.41 % | 0.09 % |
| sky130A | sky130_fd_pr__pfet_01v8_lvt | 18 | 18 | 0.37 % | 0.08 % |
| sky130A | sky130_fd_pr__nfet_g5v0d10v5 | 18 | 18 | 0.44 % | 0.24 % |
| ihp-sg13g2 | sg13_hv_pmos | 18 | 18 | 0.72 % | 0.20 % |
| ihp-sg13g2 | sg13_lv_nmos | 18 | 18 | 0.91 % | 0.27 % |
| ihp-sg13g2 | sg13_lv_pmos | 18 | 18 | 0.63 % | 0.28 % |
| ihp-sg13g2 | sg13_hv_nmos | 21 | 21 | 0.91 % | 0.29 % |

These are its lines for the input pair of sky130A at tt:

| Device | Corner | L (um) | VDS (V) | Fingers | VGS (V) | ID table (A) | ID measured (A) | Error | gm/ID table (1/V) | gm/ID measured (1/V) | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__pfet_01v8_lvt | tt | 0.35 | 0.9 | 16 | 0.1965 | 7.8847e-06 | 7.8998e-06 | +0.19% | 20 | 20 | +0.01% | pass |
| sky130_fd_pr__pfet_01v8_lvt | tt | 0.35 | 0.9 | 16 | 0.3786 | 1.3803e-04 | 1.3822e-04 | +0.13% | 12 | 12 | -0.02% | pass |
| sky130_fd_pr__pfet_01v8_lvt | tt | 0.35 | 0.9 | 16 | 0.6077 | 9.8881e-04 | 9.8984e-04 | +0.10% | 6 | 5.995 | -0.08% | pass |
| sky130_fd_pr__pfet_01v8_lvt | tt | 8 | 0.9 | 16 | 0.3474 | 1.2313e-07 | 1.2323e-07 | +0.09% | 20 | 20 | -0.02% | pass |
| sky130_fd_pr__pfet_01v8_lvt | tt | 8 | 0.9 | 16 | 0.5820 | 5.8522e-06 | 5.8668e-06 | +0.25% | 12 | 11.99 | -0.06% | pass |
| sky130_fd_pr__pfet_01v8_lvt | tt | 8 | 0.9 | 16 | 0.8236 | 4.5014e-05 | 4.5024e-05 | +0.02% | 6 | 5.999 | -0.02% | pass |

The check compares ID and gm/ID only. tests/test_gmid.py compares the figures that signoff never
simulates, on a few rows each, against a hand calculation or a second simulation:

- cgg_w at gm/ID = 6 over Cox*L, with Cox from the model card's oxide thickness, must lie between
  0.45 and 0.85. nfet_01v8 at 20 um reads 0.68 and sg13_lv_nmos at 10 um reads 0.53, lower because
  PSP's quantum correction thickens the 2.2 nm oxide.
- gm/gds and gm/ID of one row near gm/ID = 12 (nfet_01v8 and sg13_lv_nmos at 1 um) against finite
  differences of DC operating points, within 1 %. Both agreed to 2e-5 when we ran them.
- noise_10k of the long input-pair devices (8 um) near gm/ID = 6 against a full `.noise` of a
  four-finger device read through a resistive load, within 2 % (they agreed to 3e-5), and above
  the thermal floor sqrt(4kT(2/3)/gm) at the reference current. At 10 kHz the flicker noise still
  counts there, so the floor is 21 % to 25 % below the figure.
- A fresh sweep of nfet_g5v0d10v5 and sg13_hv_nmos at tt against the committed rows, to 1e-4.

The same file corrupts a copy of the pair's table, with id_w or gm_id 10 % high on the two rows
around the check point at 12 1/V, and the check must fail there. With id_w the measured ID reads
-8.9 % off. With gm_id the lookup lands where gm/ID is really 11.1 (-7.5 %), and the raised rows
form a hump that starts the branch, so the point at 20 1/V is refused as well. A missing, cut or
garbled table, a missing ngspice, a crash, a silent or short run and a hang must all fail.
The check of the committed tables is in the file too, and `make test` leaves it to `make gmid-check`
so it runs once in `make check`.

## Seed

The seed is the first sizing of a design on a kit, worked out by hand equations from a budget and
the gm/ID tables. designs/headstage/hand.py holds the equations for the headstage, and
designs/headstage/KIT/budget.toml the budget: the operating point, the branch currents at the
slow hot corner (where noise is worst), the pair's share of the noise limit, the mirror's gm as a
share of the pair's, the gain-bandwidth target, the load with the reset closed, the class-AB
stage's coupling and time constant, the lengths and models by role, and the wiring of C_F that
the extracted layout adds. Every device figure comes from the tables, so no constant of a device
stays in the equations.

| Step | Equation |
|---|---|
| input pair | the fewest fingers (a multiple of four) for which both devices together stay inside the pair's noise share at 10 kHz, with the table's thermal and flicker noise at the side current |
| mirror | gm3 = share * gm1 gives gm/ID = gm3 / (tail/2), and the table's ID/W at that gm/ID gives the fingers |
| second stage | gm6 from the table at the budget's fingers and current |
| class-AB load | mp7 is as many bias units as the second-stage current needs, and gm7 and its gate capacitance C7 come from the table. Cb is the fewest MIM units that reach the budget's coupling k_AB = Cb / (Cb + C7), and Rb = tau / (Cb + C7) |
| Miller capacitor | Cc = gm1 / (2 pi GBW), rounded up to whole MIM units at the budget corner |
| nulling resistor | Rz = k (1 + C_reset / Cc) / (gm6 + k_AB gm7) with the budget's zero factor k (1.15 on SKY130 and 1.95 on SG13G2), drawn from the table's sheet resistance at the nominal corner |
| C_F | the smallest trim unit that keeps 1.5 codes spare at both ends over the corners, with a fixed part that centres the range, from the table's MIM area and perimeter figures |

`build/venv/bin/python designs/headstage/hand.py --kit sky130A` prints the sizes (it imports
saunter, so it needs the venv), `--write` replaces designs/headstage/KIT/seed.toml, `--sizes`
replaces sizes.toml as well, and `--explain` prints the figures behind them:

    $ build/venv/bin/python designs/headstage/hand.py --kit sky130A --explain
    at ss_hot: pair gm 24.63 uS at gm/ID 17.9, 16 fingers, 34.5 nV/rtHz at 10 kHz for the two
    mirror gm 5.38 uS at gm/ID 3.92 (overdrive 2 ID/gm 0.51 V), 39.6 nV/rtHz at the input
    pair and mirror 52.5 nV/rtHz at 10 kHz against 60.0 nV/rtHz
    second stage gm 11.77 uS at gm/ID 15.7
    class-AB load gm 8.50 uS, gate 107 fF, Cb 0.468 pF (coupling 0.81), Rb 2.09 Mohm wanted, 2.44 Mohm drawn at ss_hot
    Cc 2.107 pF, Rz 164 kohm wanted, 186 kohm drawn at ss_hot
    C_F trim step 2.32 % at code 7
    trim code at tt: 6.75 exact
    trim code at ss_hot: 1.56 exact
    trim code at ff_cold: 13.46 exact

tests/test_seed.py renders the seed, runs an operating point of the integrator with the reset
closed at the budget corner, and holds the seed's figures to it within 10 %. At commit 4636edb
(sky130A, ss_hot) they read:

| Figure | Seed | Operating point | Difference |
|---|---|---|---|
| pair gm | 24.63 uS | 24.54 uS | -0.4 % |
| mirror overdrive, 2 ID/gm | 0.511 V | 0.510 V | -0.2 % |
| Cc | 2.1072 pF | 2.1065 pF | -0.03 % |

On ihp-sg13g2 (commit b4f7ff2, ss_hot) the same test read a pair gm of 21.85 uS against 21.88 uS
from the seed (-0.1 %), a mirror overdrive of 0.4449 V against 0.4453 V (-0.1 %) and a Cc of
2.6662 pF against 2.6662 pF.

### The SG13G2 seed

The SG13G2 budget holds the choices of the hand sizing in doc/headstage_sg13g2.md: VCM at 0.3 V,
a 2.25 uA tail and a 1.25 uA class-AB output stage (0.75 uA in the class-A cell), the thick-oxide
pair at 1 um, the mirror at 20 um, the thick-oxide second stage at 2 um with 33 fingers and its
table taken at a drain voltage of 0.3 V, a pair noise share of 42 nV/rtHz, a gain-bandwidth target
of 1.07 MHz and a zero factor of 1.95 (1.35 MHz and 1.23 in the class-A cell). The class-AB stage's
cb comes from the coupling k = cb / (cb + mp7's gate) of 0.84 and rb from a time constant of
3.9 us; the SKY130 budget asks 0.8 and 1.2 us (doc/headstage.md, Class-AB output stage). C_F counts
the wiring of the extracted layout, 5 fF from IN to FB and 0.4 fF from IN to each trim unit's
plate (doc/headstage_sg13g2.md, C_F trim). The seed gives the hand sizing's devices, Cc and Rz, and
its own C_F, and designs/headstage/ihp-sg13g2/sizes.toml is the seed as written:

    $ build/venv/bin/python designs/headstage/hand.py --kit ihp-sg13g2 --explain
    at ss_hot: pair gm 21.88 uS at gm/ID 19.4, 24 fingers, 41.9 nV/rtHz at 10 kHz for the two
    mirror gm 5.05 uS at gm/ID 4.49 (overdrive 2 ID/gm 0.45 V), 23.4 nV/rtHz at the input
    pair and mirror 48.0 nV/rtHz at 10 kHz against 60.0 nV/rtHz
    second stage gm 24.34 uS at gm/ID 19.5
    class-AB load gm 9.85 uS, gate 308 fF, Cb 1.666 pF (coupling 0.84), Rb 1.98 Mohm wanted, 2.16 Mohm drawn at ss_hot
    Cc 3.333 pF, Rz 122 kohm wanted, 135 kohm drawn at ss_hot
    C_F trim step 1.70 % at code 7
    trim code at tt: 7.00 exact
    trim code at ss_hot: 1.74 exact
    trim code at ff_cold: 13.32 exact

The noise bench read 50.84 nV/rtHz at ss_hot on the schematic of the seed before the wiring was
counted (C_F alone differs), against the 48.0 that the seed
counts for the pair and the mirror. In the bench the pair and the mirror give 49.9 nV/rtHz,
because the table's figure, taken with the gate on a source, leaves out the pair's induced gate
noise, and the bias diode (9.1) and the tail (3.2) add the rest (doc/headstage_sg13g2.md, Noise).

### The SKY130 seed against the first hand sizes

The SKY130 headstage was first sized by hand equations, with device constants read off by
hand, and those sizes went through layout and sign-off until the search's winner replaced them (commit a9f6635).
The seed gives the same pair, mirror, second stage, bias and C_F, and differs in three
figures:

| Variable | First hand sizes | Seed (seed.toml) | Why |
|---|---|---|---|
| rz.l | 30 um | 23 um (22 um with the class-AB stage) | the first equations took 2000 ohm/sq for res_xhigh_po, the kit's model gives 2582 ohm/sq at 0.35 um |
| cc.units | 10 | 9 | the seed counts MIM units at ss_hot, where the kit's capacitance is high |
| operating.trim_step | 0.0232 | 0.02317 | rounding of the MIM figures |

`saunter measure designs/headstage --kit sky130A --sizes seed.toml` (commit 4636edb, schematic,
63 runs before the quiescent bench) meets every binding row at every corner. The one project row
it misses is trim_code, which reads 15 at ff_cold against 1 to 14, as the first hand sizes did on
the schematic, because the schematic has none of the layout's wiring on IN. With the wiring that the search adds, it reads 13 (Search).

| Row | Limit | Seed, worst | Where |
|---|---|---|---|
| supply_current | at most 4 uA | 3.7365 | ss_hot |
| dc_gain | at least 70 dB | 78.18 | ff_cold |
| phase_margin | at least 55 deg | 88.42 | ff_cold |
| input_noise | at most 60 nV/rtHz | 56.46 | ss_hot |
| ramp | 0.49479 to 0.54688 mV | 0.5400 | ff_cold |
| reset_phase_margin | at least 45 deg | 49.78 | ff_cold |
| reset_settle | at most 20 us | 8.55 | ss_hot |
| trim_code | 1 to 14 | 15 (missed) | ff_cold |

These figures are of the class-A seed. The stretch rows it misses are those of the first hand sizes: slew_rate (0.136 V/us), the
schematic's offset_sigma (5.0 mV, one draw a device), systematic_offset (-7.96 mV),
input_noise_1k (106.7 nV/rtHz) and inband_current_noise (0.114 pA).
