# Sizes the SKY130 generator must refuse before drawing, each with the start of its message

[[case]]
name = "pair_fingers_not_four"
change = {pair = {fingers = 18}}
says = "pair.fingers = 18"

[[case]]
name = "switch_no_fingers"
change = {switch = {fingers = 0}}
says = "switch.fingers = 0"

[[case]]
name = "stage2_fingers_fraction"
change = {stage2 = {fingers = 2.5}}
says = "stage2.fingers = 2.5"

[[case]]
name = "stage2_fingers_float"
change = {stage2 = {fingers = 2.0}}
says = "stage2.fingers = 2.0"

[[case]]
name = "switch_p_below_kit_width"
change = {switch_p = {w = 0.415}}
says = "switch_p.w = 0.415: below 0.42 um, the least that Magic's sky130_fd_pr__pfet_01v8 generator draws"

[[case]]
name = "switch_below_kit_length"
change = {switch = {l = 0.145}}
says = "switch.l = 0.145: below 0.15 um, the least that Magic's sky130_fd_pr__nfet_01v8 generator draws"

[[case]]
name = "mirror_off_grid"
change = {mirror = {w = 1.5025}}
says = "mirror.w = 1.5025: off the kit's 5 nm grid"

[[case]]
name = "load2_width_text"
change = {load2 = {w = "wide"}}
says = "load2.w = wide"

[[case]]
name = "rz_no_kit_width"
change = {rz = {w = 0.5}}
says = "rz.w = 0.5: the kit draws sky130_fd_pr__res_xhigh_po only at 0.35, 0.69, 1.41, 2.85, 5.73 um"

[[case]]
name = "rb_no_kit_width"
change = {rb = {w = 1.0}}
says = "rb.w = 1.0: the kit draws sky130_fd_pr__res_xhigh_po only at 0.35, 0.69, 1.41, 2.85, 5.73 um"

[[case]]
name = "cc_no_units"
change = {cc = {units = 0}}
says = "cc.units = 0"

[[case]]
name = "cf_below_kit_width"
change = {cf = {w = 1.995}}
says = "cf.w = 1.995: below 2 um, the least that Magic's sky130_fd_pr__cap_mim_m3_1 generator draws"

[[case]]
name = "trim_no_bits"
change = {trim = {bits = 0}}
says = "trim.bits = 0"

[[case]]
name = "mirror_wrong_polarity"
change = {mirror = {model = "sky130_fd_pr__pfet_01v8"}}
says = "mirror.model = sky130_fd_pr__pfet_01v8"

[[case]]
name = "rz_not_a_resistor"
change = {rz = {model = "sky130_fd_pr__nfet_01v8"}}
says = "rz.model = sky130_fd_pr__nfet_01v8"

[[case]]
name = "cc_other_mim"
change = {cc = {model = "sky130_fd_pr__cap_mim_m3_2"}}
says = "cc.model = sky130_fd_pr__cap_mim_m3_2"

[[case]]
name = "pair_unknown_key"
change = {pair = {nf = 2}}
says = "pair.nf is no key of a pfet"

[[case]]
name = "unknown_role"
change = {cascode = {model = "sky130_fd_pr__nfet_01v8", w = 1.0, l = 1.0, fingers = 1}}
says = "[cascode] is no role of the design"

[[case]]
name = "mirror_without_length"
drop = ["mirror.l"]
says = "mirror.l is missing"

[[case]]
name = "no_switch_p"
drop = ["switch_p"]
says = "[switch_p] is missing"

[[case]]
name = "cc_above_kit_width"
change = {cc = {w = 30.005}}
says = "cc.w = 30.005: the kit's sky130_fd_pr__cap_mim_m3_1 generator draws 30.0"

# refused by saunter's check of a sizes file before the generator runs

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
change = {mirror = {model = "sg13_lv_nmos"}}
says = "mirror.model = sg13_lv_nmos: sg13_lv_nmos is no transistor, resistor or MIM capacitor that sky130A draws"
