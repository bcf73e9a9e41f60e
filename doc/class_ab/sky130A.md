# Class-AB attempts on sky130A

Written by scripts/class_ab_attempts.py at commit 80e52c9: `saunter measure --netlist NETLIST --no-samples` on each attempt's schematic netlist. Each cell gives tt / ss_hot / ff_cold.

| Attempt | Netlist | supply_current (uA) | phase_margin (deg) | reset_phase_margin (deg) | slew_rate (V/us) | reset_settle (us) | input_noise (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| the class-A cell of commit 41a4ab4 | doc/class_ab/sky130A/a0_class_a.spice | 3.732 / 3.736 / 3.732 | 108.2 / 103.1 / 107.7 | 55.69 / 57.61 / 57.33 | 0.1646 / 0.157 / 0.173 | 8.759 / 9.33 / 7.886 | 53.12 / 56.62 / 52.36 |
| fg held by two diode-connected pfet_01v8_lvt back to back, cb 3 units | doc/class_ab/sky130A/a1_pseudo_resistor.spice | 3.732 / 3.736 / 3.732 | 102.5 / 105.8 / 97.16 | 54.47 / 58.18 / 52.76 | 1.646 / 1.264 / 1.473 | 6.946 / 7.496 / 6.339 | 53.38 / 56.98 / 52.61 |
| rb 72 um (0.5 Mohm at tt) | doc/class_ab/sky130A/a2_rb_72um.spice | 3.732 / 3.736 / 3.732 | 94.04 / 96.64 / 89.15 | 60.76 / 62.46 / 59.1 | 0.8961 / 0.5608 / 0.7613 | 7.229 / 8.113 / 6.52 | 53.12 / 56.62 / 52.36 |
| rb 288 um (2.1 Mohm), cb 2 units, Rz 22 um | designs/headstage/sky130A/headstage.spice | 3.732 / 3.736 / 3.732 | 100.2 / 103.3 / 94.96 | 59.38 / 61.99 / 58.24 | 1.355 / 0.974 / 1.263 | 7.044 / 7.637 / 6.419 | 53.11 / 56.6 / 52.36 |
