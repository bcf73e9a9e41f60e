# saunter: build, check and sign off the headstage
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export OMP_NUM_THREADS := 1

DESIGN := designs/headstage
SKY_NETLIST := build/render/sky130A/headstage.spice
# another sizes file and folder build a layout beside the committed one (tests/test_layout_roles.py)
SKY_SIZES ?= $(DESIGN)/sky130A/sizes.toml
SKY_LAYOUT_DIR ?= build/layout/sky130A
SKY_GDS := $(SKY_LAYOUT_DIR)/headstage.gds
SG_NETLIST := build/render/ihp-sg13g2/headstage.spice
SG_SIZES ?= $(DESIGN)/ihp-sg13g2/sizes.toml
SG_LAYOUT_DIR ?= build/layout/ihp-sg13g2
SG_GDS := $(SG_LAYOUT_DIR)/headstage.gds

.PHONY: check size search-short measure test gmid gmid-check verdict-tests render render-sg13g2 netlist layout layout-sky130 layout-sg13g2 floorplan layout-check lef views model model-params ramp-check ramp-check-sg13g2 symbol-bench symbol-png signoff clean

# pinned Python packages in a venv of the project's own
$(VENV)/ready: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# the search on SKY130 with the budget of its variables file; outputs in build/saunter/search/headstage/sky130A
size: $(VENV)/ready
	$(VENV)/bin/saunter search $(DESIGN) --kit sky130A

# a short search in CI: the same variables at every locked corner, with a small budget
search-short: $(VENV)/ready
	$(VENV)/bin/saunter search $(DESIGN) --kit sky130A --budget 8 --population 4 --out build/saunter/search-short

# committed sizes at every locked corner and 30 mismatch samples, with saunter's own runs
measure: $(VENV)/ready
	status=0; \
	$(VENV)/bin/saunter measure $(DESIGN) --kit sky130A || status=1; \
	$(VENV)/bin/saunter measure $(DESIGN) --kit ihp-sg13g2 || status=1; \
	exit $$status

CHECK_STEPS := render layout views test gmid-check measure search-short layout-check signoff

# Every step runs and is timed, and check fails at the end if any step failed.
check:
	@failed=""; for step in $(CHECK_STEPS); do \
		began=$$(date +%s); \
		$(MAKE) --no-print-directory $$step || failed="$$failed $$step"; \
		echo "== $$step took $$(( $$(date +%s) - began )) s"; \
	done; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

# The guard-ring tests on the real layouts must not skip here. The check of the committed gm/ID
# tables is left to gmid-check, so it runs once. One worker a core; each test file stays on one
# worker, because the tests of a file share its module's build folders (build/layout_roles,
# build/search_determinism).
test: $(VENV)/ready $(SKY_GDS) $(SG_GDS)
	SAUNTER_REQUIRE_LAYOUT=1 $(PYTHON) -m pytest -q -n auto --dist loadfile tests --deselect tests/test_gmid.py::test_committed_tables_pass_the_check

# gm/ID tables of both kits: sweep them anew, or check the committed ones
gmid: $(VENV)/ready
	$(PYTHON) -m saunter gmid $(DESIGN) --kit sky130A
	$(PYTHON) -m saunter gmid $(DESIGN) --kit ihp-sg13g2

gmid-check: $(VENV)/ready
	@status=0; for kit in sky130A ihp-sg13g2; do \
		$(PYTHON) -m saunter gmid $(DESIGN) --kit $$kit --check || status=1; \
	done; exit $$status

# The reducer's tests alone, for the planted reducer fault. python -m puts the working
# folder first on the path, so a copy imports its own saunter ahead of the editable install.
verdict-tests: $(VENV)/ready
	$(PYTHON) -m pytest -q tests/test_worst.py

render: $(SKY_NETLIST) $(SG_NETLIST)

render-sg13g2: $(SG_NETLIST)

$(SKY_NETLIST): $(VENV)/ready $(DESIGN)/headstage.sp.j2 $(DESIGN)/sky130A/sizes.toml $(DESIGN)/sky130A/devices.j2 saunter/render.py
	$(PYTHON) -m saunter render $(DESIGN) --kit sky130A --out $@

$(SG_NETLIST): $(VENV)/ready $(DESIGN)/headstage.sp.j2 $(DESIGN)/ihp-sg13g2/sizes.toml $(DESIGN)/ihp-sg13g2/devices.j2 saunter/render.py
	$(PYTHON) -m saunter render $(DESIGN) --kit ihp-sg13g2 --out $@

# The committed netlist is rendered on request after a change of sizes, and by the planted
# faults that patch them. check never renders it, so the rebuilt check still compares.
netlist: $(VENV)/ready
	$(PYTHON) -m saunter render $(DESIGN) --kit sky130A
	$(PYTHON) -m saunter render $(DESIGN) --kit ihp-sg13g2

layout: $(SKY_GDS) $(SG_GDS)

layout-sky130: $(SKY_GDS)

layout-sg13g2: $(SG_GDS)

PDK_ROOT ?= /opt/pdk
# Each generator draws only sizes that saunter's check of a sizes file has passed.
$(SKY_GDS): $(VENV)/ready layout/sky130/headstage.tcl $(DESIGN)/roles.json $(SKY_SIZES) saunter/sizes.py
	mkdir -p $(@D)
	rm -f $@ $(@D)/sizes.json
	$(PYTHON) -m saunter check-sizes $(DESIGN) --kit sky130A --file $(SKY_SIZES) --json $(@D)/sizes.json
	ROLES=$(DESIGN)/roles.json LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/sky130/headstage.tcl < /dev/null > $(@D)/magic.log 2>&1
	test -s $@ || (tail -20 $(@D)/magic.log; exit 1)

$(SG_GDS): layout/sg13g2/headstage.py $(DESIGN)/roles.json $(SG_SIZES) saunter/sizes.py
	mkdir -p $(@D)
	rm -f $@
	$(KLAYOUT_PYTHON) layout/sg13g2/headstage.py $(SG_SIZES) $(@D) --roles $(DESIGN)/roles.json > $(@D)/klayout.log 2>&1 || (tail -20 $(@D)/klayout.log; exit 1)
	test -s $@

# the datasheet's picture of the SG13G2 layout, committed and rebuilt on request
floorplan: $(SG_GDS)
	$(KLAYOUT_PYTHON) scripts/floorplan.py $(SG_GDS) doc/headstage_sg13g2_floorplan.png --kit ihp-sg13g2 --width 1400

# LEF abstracts of both layouts, with committed copies in views/headstage
SKY_LEF := build/views/sky130A/headstage.lef
SG_LEF := build/views/ihp-sg13g2/headstage.lef

lef: $(SKY_LEF) $(SG_LEF)

# the hand-over views: LEF abstracts, the compiled model and the symbol's testbench on both kits
views: lef model symbol-bench

$(SKY_LEF): $(SKY_GDS) layout/sky130/lef.tcl layout/lef_write.tcl
	mkdir -p $(@D)
	rm -f $@
	LAYOUT_DIR=$(<D) VIEW_DIR=$(@D) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/sky130/lef.tcl < /dev/null > $(@D)/magic.log 2>&1
	test -s $@ || (tail -20 $(@D)/magic.log; exit 1)

$(SG_LEF): $(SG_GDS) layout/sg13g2/lef.tcl layout/lef_write.tcl
	mkdir -p $(@D)
	rm -f $@
	GDS=$< VIEW_DIR=$(@D) magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/sg13g2/lef.tcl < /dev/null > $(@D)/magic.log 2>&1
	test -s $@ || (tail -20 $(@D)/magic.log; exit 1)

layout-check: $(SKY_GDS) $(SG_GDS)
	status=0; \
	$(KLAYOUT_PYTHON) layout/checks/guard_ring.py $(SKY_GDS) --kit sky130A || status=1; \
	$(KLAYOUT_PYTHON) layout/checks/guard_ring.py $(SG_GDS) --kit ihp-sg13g2 || status=1; \
	exit $$status

# the Verilog-A model, compiled for ngspice; its parameters come from a sign-off run (model-params)
MODEL_OSDI := build/views/headstage.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): views/headstage/headstage.va
	mkdir -p $(@D)
	rm -f $@
	openvaf $< -o $@ > $(@D)/openvaf.log 2>&1 || (cat $(@D)/openvaf.log; exit 1)
	test -s $@

# After a whole sign-off run of both configurations, write the model's parameters from its figures.
model-params: $(VENV)/ready
	$(PYTHON) -m saunter model-params $(DESIGN) --kit sky130A
	$(PYTHON) -m saunter model-params $(DESIGN) --kit ihp-sg13g2

# Ramp rows at tt on Magic's own flat extraction, one target a kit. They stand in where signoff
# cannot extract a layout, as with the planted C_F short, whose IN and FB ports are one net.
# Arguments: GDS, run folder, kit, folder of the kit's extract.tcl.
define own_ramp_check
	rm -rf $(2)
	mkdir -p $(2)
	GDS=$(1) EXTRACT_DIR=$(2) magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(3)/libs.tech/magic/$(3).magicrc \
		layout/$(4)/extract.tcl < /dev/null > $(2)/magic.log 2>&1
	test -s $(2)/headstage.spice || (tail -20 $(2)/magic.log; exit 1)
	$(PYTHON) layout/checks/extracted_ramp.py $(2)/headstage.spice --kit $(3) --out $(2)/ramp
endef

ramp-check: $(VENV)/ready $(SKY_GDS)
	$(call own_ramp_check,$(SKY_GDS),build/own_extraction,sky130A,sky130)

ramp-check-sg13g2: $(VENV)/ready $(SG_GDS)
	$(call own_ramp_check,$(SG_GDS),build/own_extraction_sg13g2,ihp-sg13g2,sg13g2)

# The xschem testbench of the symbol at tt on each kit's rendered netlist, in build/views/xschem/KIT
symbol-bench: $(VENV)/ready $(SKY_NETLIST) $(SG_NETLIST)
	status=0; \
	$(PYTHON) scripts/xschem_bench.py sky130A || status=1; \
	$(PYTHON) scripts/xschem_bench.py ihp-sg13g2 || status=1; \
	exit $$status

# the committed picture of the symbol
symbol-png: $(VENV)/ready
	$(PYTHON) scripts/symbol_png.py views/headstage/headstage.sym views/headstage/headstage_symbol.png

# Both configurations run, and the target fails if either fails.
signoff: render layout lef model
	status=0; \
	signoff run signoff/headstage_sky130.toml || status=1; \
	signoff run signoff/headstage_sg13g2.toml || status=1; \
	exit $$status

clean:
	rm -rf build
