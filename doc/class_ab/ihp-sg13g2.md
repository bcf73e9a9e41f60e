# Class-AB attempts on ihp-sg13g2

Written by scripts/class_ab_attempts.py at commit 80e52c9: `saunter measure --netlist NETLIST --no-samples` on each attempt's schematic netlist. Each cell gives tt / ss_hot / ff_cold.

| Attempt | Netlist | supply_current (uA) | phase_margin (deg) | reset_phase_margin (deg) | slew_rate (V/us) | reset_settle (us) | input_noise (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| the class-A cell of commit 41a4ab4 | doc/class_ab/ihp-sg13g2/a0_class_a.spice | 3.24 / 3.242 / 3.243 | 111.5 / 109.3 / 103.2 | 54.7 / 61.86 / 52.82 | 0.1483 / 0.1377 / 0.1541 | 7.258 / 7.921 / 6.038 | 42.08 / 50.86 / 37.95 |
| fg held by two diode-connected sg13_lv_pmos back to back, class-A currents, cb 4 units | doc/class_ab/ihp-sg13g2/a1_pseudo_resistor.spice | 2.534 / 2.75 / 2.542 | -26.62 / 84.31 / -20.18 | -79.87 / 39.65 / -76.92 | not read / 0.2628 / not read | 39.99 / 8.369 / 39.98 | 42.09 / 50.92 / 37.96 |
| rb, cb 8 units, 0.75 uA in the output stage, Cc 16 units, Rz 60 um | doc/class_ab/ihp-sg13g2/a2_class_a_current.spice | 3.239 / 3.242 / 3.243 | 114.8 / 113.2 / 105.9 | 42.73 / 56.15 / 42.91 | 0.6408 / 0.5184 / 0.5555 | 7.341 / 8.114 / 6.089 | 42.07 / 50.85 / 37.95 |
| 1.25 uA, Cc 20 units, Rz 35 um, cb 8 units (commit 3047d72) | doc/class_ab/ihp-sg13g2/a3_rz35_cb8.spice | 3.74 / 3.743 / 3.744 | 104.9 / 103.8 / 99.4 | 62.05 / 70.5 / 58 | 0.5969 / 0.5185 / 0.5351 | 6.719 / 8.158 / 5.953 | 42.07 / 50.84 / 37.95 |
| 1.25 uA, Cc 20 units, Rz 38 um, cb 10 units | designs/headstage/ihp-sg13g2/headstage.spice | 3.74 / 3.743 / 3.744 | 107.6 / 106.4 / 101.6 | 58.94 / 70.27 / 55.72 | 0.6778 / 0.589 / 0.5914 | 7.245 / 7.684 / 5.84 | 42.07 / 50.84 / 37.94 |
