# Mistakes a user can make in a copy of the design folder or on the command line. Each must be
# refused with one line naming the file or option, the key and the reason, exit 2, with nothing
# written and an earlier result left as it was. {design} is the copy, {out} the output folder.

# sizes that render and measure took before

[[case]]
name = "negative_mim_units"
change = {cc = {units = -9}}
commands = ["render", "measure", "search"]
says = "sizes: cc.units = -9: not a whole number of at least 1"

[[case]]
name = "fractional_fingers"
change = {pair = {fingers = 2.5}}
commands = ["render", "measure", "search"]
says = "sizes: pair.fingers = 2.5: not a whole number of at least 1"

[[case]]
name = "negative_bias"
change = {operating = {ibias_ua = -0.25}}
commands = ["render", "measure", "search"]
says = "sizes: operating.ibias_ua = -0.25: not above 0"

[[case]]
name = "zero_fingers"
change = {stage2 = {fingers = 0}}
says = "sizes: stage2.fingers = 0: not a whole number of at least 1"

[[case]]
name = "negative_width"
change = {pair = {w = -1.0}}
says = "sizes: pair.w = -1.0: not a length in um above 0"

[[case]]
name = "negative_length"
change = {mirror = {l = -20.0}}
says = "sizes: mirror.l = -20.0: not a length in um above 0"

[[case]]
name = "other_kit_sizes"
sizes_from_other_kit = true
commands = ["render", "measure", "search"]
says = "sizes: bias.model = "

# sizes that stopped with a traceback

[[case]]
name = "toml_syntax_error"
text = "[pair\nw = 8.0\n"
says = "sizes.toml: not TOML: "

[[case]]
name = "width_text"
change = {load2 = {w = "abc"}}
says = "sizes: load2.w = abc: not a length in um above 0"

[[case]]
name = "missing_section"
drop = ["mirror"]
says = "sizes: [mirror] is missing"

[[case]]
name = "misspelled_section"
rename = {mirror = "mirorr"}
says = "sizes: [mirorr] is no role of the design"

[[case]]
name = "missing_key"
drop = ["stage2.l"]
says = "sizes: stage2.l is missing"

[[case]]
name = "misspelled_key"
rename = {"stage2.fingers" = "finger"}
says = "sizes: stage2.finger is no key of an nfet"

[[case]]
name = "misspelled_operating_key"
rename = {"operating.vcm" = "vcmm"}
says = "sizes: operating.vcmm is no bench parameter of the design"

# options

[[case]]
name = "no_design_folder"
kits = ["sky130A"]
args = ["measure", "{design}-absent", "--kit", "{kit}", "--out", "{out}"]
says = "design folder {design}-absent not found"

[[case]]
name = "sizes_outside_the_design"
kits = ["sky130A"]
args = ["measure", "{design}", "--kit", "{kit}", "--sizes", "../sizes.toml", "--out", "{out}"]
says = "--sizes ../sizes.toml: give the name of a sizes file in "

[[case]]
name = "misspelled_bench"
args = ["measure", "{design}", "--kit", "{kit}", "--bench", "ofset", "--out", "{out}"]
says = "no bench ofset that saunter runs; it runs op, ac, loop, noise, leak, ktc, ramp, settle, slew, offset, cds, quiescent, and model is a command bench that only signoff runs"

[[case]]
name = "command_bench"
args = ["measure", "{design}", "--kit", "{kit}", "--bench", "model", "--out", "{out}"]
says = "no bench model that saunter runs; it runs op, ac, loop, noise, leak, ktc, ramp, settle, slew, offset, cds, quiescent, and model is a command bench that only signoff runs"

[[case]]
name = "run_count_over_the_limit"
args = ["measure", "{design}", "--kit", "{kit}", "--max-runs", "65", "--out", "{out}"]
says = "the batch needs 66 ngspice runs, over the limit of 65 (--max-runs)"

[[case]]
name = "unknown_corner"
args = ["measure", "{design}", "--kit", "{kit}", "--corner", "tt_hot", "--out", "{out}"]
says = "no corner tt_hot in signoff/"

[[case]]
name = "misspelled_margin"
kits = ["sky130A"]
file = "variables.toml"
replace = ["reset_phase_margin = 10.0", "reset_phase_margn = 10.0"]
args = ["search", "{design}", "--kit", "{kit}", "--out", "{out}"]
says = "variables.toml: margins.reset_phase_margn is no binding row of the specification"

[[case]]
name = "variable_below_the_kit"
kits = ["sky130A"]
file = "variables.toml"
replace = ['"pair.l" = { values = [0.5, 1.0, 2.0] }', '"pair.l" = { values = [0.3, 1.0, 2.0] }']
args = ["search", "{design}", "--kit", "{kit}", "--out", "{out}"]
says = "variables.toml: pair.l = 0.3: below 0.35 um, the least that Magic's sky130_fd_pr__pfet_01v8_lvt generator draws"

[[case]]
name = "option_not_a_number"
kits = ["sky130A"]
args = ["search", "{design}", "--kit", "{kit}", "--budget", "abc", "--out", "{out}"]
says = "saunter search: argument --budget: invalid int value: 'abc'"

[[case]]
name = "no_workers"
kits = ["sky130A"]
args = ["measure", "{design}", "--kit", "{kit}", "--workers", "0", "--out", "{out}"]
says = "--workers 0: at least 1"

[[case]]
name = "unknown_kit"
kits = ["sky130A"]
args = ["measure", "{design}", "--kit", "nokit", "--out", "{out}"]
says = "unknown kit 'nokit'"
