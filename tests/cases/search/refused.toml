# Variables files the search must refuse, each a change to designs/headstage/sky130A/variables.toml
# with the start of its message. A variable set to "drop" is taken out.

[[case]]
name = "role_not_drawn"
variables = {"bandgap.fingers" = {least = 1, most = 2}}
says = "bandgap.fingers: [bandgap] is no role that the layout draws"

[[case]]
name = "key_not_drawn"
variables = {"pair.nf" = {least = 1, most = 2}}
says = "pair.nf: nf is no key that the layout draws for [pair]"

[[case]]
name = "trim_bits_not_a_variable"
variables = {"trim.bits" = {least = 3, most = 4}}
says = "trim.bits is not a design variable of the seed"

[[case]]
name = "fixed_finger_width"
variables = {"pair.w" = {values = [8.0]}}
says = "pair.w is a fixed finger width"

[[case]]
name = "pair_fingers_not_four"
variables = {"pair.fingers" = {least = 8, most = 48, step = 2}}
says = "pair.fingers = 10: not a multiple of 4"

[[case]]
name = "fingers_below_one"
variables = {"mirror.fingers" = {least = 0, most = 4}}
says = "mirror.fingers = 0: not a whole number of at least 1"

[[case]]
name = "fingers_fraction"
variables = {"stage2.fingers" = {values = [1, 1.5, 2]}}
says = "stage2.fingers = 1.5: not a whole number of at least 1"

[[case]]
name = "length_off_grid"
variables = {"pair.l" = {values = [1.0, 1.0025]}}
says = "pair.l = 1.0025: off the 5 nm grid"

[[case]]
name = "resistor_width_not_drawn"
variables = {"rz.w" = {values = [0.35, 0.5]}}
says = "rz.w = 0.5: the layout draws only 0.35, 0.69, 1.41, 2.85, 5.73"

[[case]]
name = "seed_not_a_value"
variables = {"tail.fingers" = {least = 12, most = 24}}
says = "the seed's tail.fingers = 11 is not one of its values"

[[case]]
name = "bias_current_zero"
variables = {"operating.ibias_ua" = {values = [0.0, 0.25]}}
says = "operating.ibias_ua = 0.0: not above 0"

[[case]]
name = "least_above_most"
variables = {"cc.units" = {least = 9, most = 8}}
says = "cc.units runs from 9 to 8"

[[case]]
name = "value_twice"
variables = {"cc.units" = {values = [9, 9]}}
says = "cc.units lists a value twice"

[[case]]
name = "no_values"
variables = {"cc.units" = {values = []}}
says = "cc.units takes values alone"

[[case]]
name = "value_not_a_number"
variables = {"cc.units" = {values = [9, "ten"]}}
says = "cc.units = 'ten' is not a number"

[[case]]
name = "budget_under_population"
search = {population = 24, budget = 23}
says = "the budget (23) must hold one population (24)"

[[case]]
name = "population_of_one"
search = {population = 1, budget = 10}
says = "the budget (10) must hold one population (1) of at least 2"

[[case]]
name = "budget_fraction"
search = {budget = 240.5}
says = "search.budget must be a whole number"

[[case]]
name = "margin_of_one"
search = {noise_margin = 1.0}
says = "noise_margin and tie are fractions from 0 to 1"

[[case]]
name = "no_workers"
search = {workers = 0}
says = "contenders, rounds and workers must be at least 1"

[[case]]
name = "unknown_setting"
search = {generations = 10}
says = "unknown setting search.generations"

[[case]]
name = "no_roles_file"
layout = {roles = "layout/sky130/nothing.json"}
says = "the layout's roles layout/sky130/nothing.json can't be read"

[[case]]
name = "neighbours_below_zero"
search = {neighbours = -1}
says = "search.neighbours must be 0 or more"

[[case]]
name = "margin_below_zero"
margins = {reset_phase_margin = -1.0}
says = "margins.reset_phase_margin = -1.0 is not a margin of 0 or more"
