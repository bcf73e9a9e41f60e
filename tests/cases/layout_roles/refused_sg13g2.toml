# Sizes the SG13G2 generator must refuse before drawing, each just past its limit, with the start
# of its message

# roles and keys

[[case]]
name = "unknown_role"
change = {cascode = {model = "sg13_lv_nmos", w = 1.0, l = 1.0, fingers = 1}}
says = "[cascode] is no role of the design"

[[case]]
name = "no_switch_p"
drop = ["switch_p"]
says = "[switch_p] is missing"

[[case]]
name = "pair_unknown_key"
change = {pair = {nf = 2}}
says = "pair.nf is no key of a pfet"

[[case]]
name = "mirror_without_length"
drop = ["mirror.l"]
says = "mirror.l is missing"

# lengths in um

[[case]]
name = "bias_no_width"
change = {bias = {w = 0.0}}
says = "bias.w = 0.0: not a length in um above 0"

[[case]]
name = "load2_width_text"
change = {load2 = {w = "wide"}}
says = "load2.w = wide: not a length in um above 0"

[[case]]
name = "mirror_off_grid"
change = {mirror = {w = 1.5025}}
says = "mirror.w = 1.5025: off the kit's 5 nm grid"

[[case]]
name = "cc_length_off_grid"
change = {cc = {l = 10.0025}}
says = "cc.l = 10.0025: off the kit's 5 nm grid"

# models

[[case]]
name = "mirror_wrong_polarity"
change = {mirror = {model = "sg13_lv_pmos"}}
says = "mirror.model = sg13_lv_pmos: a pfet of ihp-sg13g2, where [mirror] takes an nfet"

[[case]]
name = "pair_wrong_polarity"
change = {pair = {model = "sg13_hv_nmos"}}
says = "pair.model = sg13_hv_nmos: an nfet of ihp-sg13g2, where [pair] takes a pfet"

[[case]]
name = "rz_not_a_resistor"
change = {rz = {model = "sg13_lv_nmos"}}
says = "rz.model = sg13_lv_nmos: an nfet of ihp-sg13g2, where [rz] takes a resistor"

[[case]]
name = "cc_other_mim"
change = {cc = {model = "cap_rfcmim"}}
says = "cc.model = cap_rfcmim: cap_rfcmim is no transistor, resistor or MIM capacitor with a PCell of ihp-sg13g2"

# counts

[[case]]
name = "switch_no_fingers"
change = {switch = {fingers = 0}}
says = "switch.fingers = 0: not a whole number of at least 1"

[[case]]
name = "stage2_fingers_fraction"
change = {stage2 = {fingers = 2.5}}
says = "stage2.fingers = 2.5: not a whole number"

[[case]]
name = "stage2_fingers_float"
change = {stage2 = {fingers = 2.0}}
says = "stage2.fingers = 2.0: not a whole number"

[[case]]
name = "bias_fingers_true"
change = {bias = {fingers = true}}
says = "bias.fingers = True: not a whole number"

[[case]]
name = "cc_no_units"
change = {cc = {units = 0}}
says = "cc.units = 0: not a whole number"

[[case]]
name = "trim_no_bits"
change = {trim = {bits = 0}}
says = "trim.bits = 0: not a whole number"

[[case]]
name = "pair_fingers_not_four"
change = {pair = {fingers = 22}}
says = "pair.fingers = 22: the pair is drawn as two mirrored ABBA rows"

# MIM sides

[[case]]
name = "cc_above_kit_width"
change = {cc = {w = 30.005}}
says = "cc.w = 30.005: a MIM unit is drawn up to 30.0 um on a side"

[[case]]
name = "cf_above_kit_length"
change = {cf = {l = 30.005}}
says = "cf.l = 30.005: a MIM unit is drawn up to 30.0 um on a side"

# smallest widths of the PCells

[[case]]
name = "switch_below_kit_width"
change = {switch = {w = 0.145}}
says = "switch.w = 0.145: below 0.15 um, the least that the kit's nmos PCell draws"

[[case]]
name = "trim_p_below_kit_width"
change = {trim_p = {w = 0.145}}
says = "trim_p.w = 0.145: below 0.15 um, the least that the kit's pmos PCell draws"

[[case]]
name = "switch_in_below_kit_width"
change = {switch_in = {w = 0.295}}
says = "switch_in.w = 0.295: below 0.3 um, the least that the kit's nmosHV PCell draws"

[[case]]
name = "pair_below_kit_width"
change = {pair = {w = 0.295}}
says = "pair.w = 0.295: below 0.3 um, the least that the kit's pmosHV PCell draws"

[[case]]
name = "rz_below_kit_width"
change = {rz = {w = 0.495}}
says = "rz.w = 0.495: below 0.5 um, the least that the kit's rhigh PCell draws"

[[case]]
name = "rz_rsil_below_kit_width"
change = {rz = {model = "rsil", w = 0.495, l = 5.0}}
says = "rz.w = 0.495: below 0.5 um, the least that the kit's rsil PCell draws"

[[case]]
name = "cf_below_kit_width"
change = {cf = {w = 1.135}}
says = "cf.w = 1.135: below 1.14 um, the least that the kit's cmim PCell draws"

# smallest lengths of the PCells, a resistor's for each of its pieces

[[case]]
name = "switch_below_kit_length"
change = {switch = {l = 0.125}}
says = "switch.l = 0.125: below 0.13 um, the least that the kit's nmos PCell draws"

[[case]]
name = "switch_p_below_kit_length"
change = {switch_p = {l = 0.125}}
says = "switch_p.l = 0.125: below 0.13 um, the least that the kit's pmos PCell draws"

[[case]]
name = "switch_in_below_kit_length"
change = {switch_in = {l = 0.445}}
says = "switch_in.l = 0.445: below 0.45 um, the least that the kit's nmosHV PCell draws"

[[case]]
name = "pair_below_kit_length"
change = {pair = {l = 0.395}}
says = "pair.l = 0.395: below 0.4 um, the least that the kit's pmosHV PCell draws"

[[case]]
name = "rz_below_kit_length"
change = {rz = {l = 0.955}}
says = "rz.l = 0.955: below 0.96 um, the least that the kit's rhigh PCell draws"

[[case]]
name = "rz_rppd_below_kit_length"
change = {rz = {model = "rppd", l = 0.495}}
says = "rz.l = 0.495: below 0.5 um, the least that the kit's rppd PCell draws"

[[case]]
name = "trim_below_kit_length"
change = {trim = {l = 1.135}}
says = "trim.l = 1.135: below 1.14 um, the least that the kit's cmim PCell draws"

# contacts of a narrow finger

[[case]]
name = "trim_n_finger_off_10nm"
change = {trim_n = {w = 0.295}}
says = "trim_n.w = 0.295: a finger under 0.3 um must be a multiple of 10 nm"

[[case]]
name = "rz_pieces_off_grid"
change = {rz = {l = 50.0}}
says = "rz.l = 50.0"

[[case]]
name = "rb_pieces_off_grid"
change = {rb = {l = 613.0}}
says = "rb.l = 613.0: drawn in 17 equal pieces, each must lie on the 5 nm grid"

# sizes the renderer refuses as well

[[case]]
name = "cc_negative_units"
change = {cc = {units = -9}}
says = "cc.units = -9: not a whole number of at least 1"

[[case]]
name = "negative_bias"
change = {operating = {ibias_ua = -0.25}}
says = "operating.ibias_ua = -0.25: not above 0"

[[case]]
name = "other_kit_model"
change = {mirror = {model = "sky130_fd_pr__nfet_01v8"}}
says = "mirror.model = sky130_fd_pr__nfet_01v8: sky130_fd_pr__nfet_01v8 is no transistor, resistor or MIM capacitor with a PCell of ihp-sg13g2"
