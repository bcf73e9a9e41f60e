# Search of the headstage on sky130A

Made by `saunter search` at commit c769a9b, seed 20261221, population 24, budget 288 evaluations, 2 workers, at tt, ss_hot, ff_cold, on the variables of designs/headstage/sky130A/variables.toml. The schematic must clear reset_phase_margin by 10 beyond its limit.

| Figure | Value |
|---|---|
| generations | 13 |
| evaluations | 277 |
| failed evaluations | 1 |
| feasible on the loop's binding rows | 119 |
| points on the front | 14 |
| why the loop stopped | the next generation's 19 new candidates would pass the budget of 288 |
| ngspice runs | 1984 |
| wall time | 1633 s |
| evaluations per minute | 10.2 |
| ngspice time in all runs | 3151 s |
| share of ngspice time loading models | 13% |
| model load alone | tt 0.18 s, ss_hot 0.25 s, ff_cold 0.18 s |

## Failed evaluations

| Count | First problem |
|---|---|
| 1 | line 66: Error: 1.0369e+269, 2 out of range for ^; line 80: Error: 1.0369e+269, 2 out of range for ^; line 101: Error: 1 |

## Binding rows missed in the loop

| Row | Evaluations that missed it |
|---|---|
| reset_phase_margin | 100 |
| input_noise | 62 |
| supply_current | 44 |
| phase_margin | 7 |
| dc_gain | 5 |

## Contenders

Feasible points with input noise at most 57 nV/rtHz (5% under the limit), cheapest first, ran the remaining benches at the same corners.

| Point | Supply (uA) | Noise (nV/rtHz) | Stretch score | Binding rows missed |
|---|---|---|---|---|
| 265 | 3.736 | 56.56 | 6.19 | none |
| 228 | 3.736 | 56.56 | 6.19 | none |
| 205 | 3.736 | 56.56 | 6.19 | none |
| 219 | 3.736 | 56.56 | 6.19 | none |

## Winner

Point 265 of generation 13, against the hand seed (point 1).

| Variable | Seed | Winner |
|---|---|---|
| operating.ibias_ua | 0.25 | 0.25 |
| bias.fingers | 1 | 1 |
| tail.fingers | 11 | 11 |
| load2.fingers | 3 | 3 |
| pair.fingers | 16 | 16 |
| pair.l | 1.0 | 1.0 |
| mirror.fingers | 1 | 1 |
| mirror.l | 20.0 | 20.0 |
| stage2.fingers | 2 | 1 |
| stage2.l | 1.0 | 1.0 |
| cc.units | 9 | 9 |
| rz.w | 0.35 | 0.35 |
| rz.l | 23.0 | 38.0 |

| Objective | Seed | Winner |
|---|---|---|
| supply_current | 3.736 | 3.736 |
| input_noise | 56.4 | 56.56 |
