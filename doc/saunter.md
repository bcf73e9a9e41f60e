# saunter: measuring a sized design

saunter measures a sized design at every locked corner with its own batch ngspice runs, and
judges every row of the specification the way signoff does. A batch holds any number of
candidate sizings. Each bench runs once per corner for the whole batch, in a deck that loads
the kit's models once and steps through the candidates with `alterparam` and `reset`. The
search will call the same evaluation, and the commands below use it for the committed sizes.

## Commands

| Command | What it does |
|---|---|
| `saunter render designs/headstage --kit sky130A` | writes the sized netlist from the template and sizes.toml |
| `saunter size designs/headstage --kit sky130A` | the hand-sized design through `signoff sim` at tt, bench by bench (the main job until the search exists) |
| `saunter measure designs/headstage --kit sky130A` | the committed sizes at every locked corner, and 30 mismatch samples at tt, with saunter's own runs |

`--kit ihp-sg13g2` names the other kit in each of them. `make measure` runs the last one for
both kits, and `make check` runs it after the tests. It writes these files under
build/saunter/headstage/KIT/:

| File | Contents |
|---|---|
| headstage.spice | the sized netlist that was measured |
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

An unknown kit (such as nokit) is refused before anything is written, and so is a configuration
written for another kit than the one asked for, because the models come from the kit asked for. The ledger is written
even when runs fail. The command exits with 1 when a run failed or a row has no value, and with 2
when the configuration, the kit or the budget refuses the batch. Rows that are measured and
missed are printed and leave the exit status at 0, because they belong to the design.

The whole measurement of the committed headstage takes 63 runs (11 benches at 3 corners and 30
samples) and 63 s on two workers (`saunter measure` on this machine, at commit bb29a16).

## The specification

`saunter.spec` reads a signoff configuration (signoff/headstage_sky130.toml) with the locked
limits file that it includes. Locked rows and the project's own rows are both read, with their
`at` conditions, samples and statistic, and so are the corners, the benches and the `[spice]`
options and includes (the operating point of the sizes). A configuration with `[spice]` osdi or
init lines is refused, because saunter does not pass them on yet.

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
to the last digit printed. Our goal was ten times. It cannot be reached with these models, because
the load that batching saves is about 0.4 s a process, and most of each single run is the
analyses themselves. The batch spends about 66 s of one worker on a corner, and the merged deck
took 544 s for the same corner, eight times as long, because each of its analyses solves the
circuits of all six benches.
