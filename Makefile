# saunter: build, check and sign off the headstage
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export OMP_NUM_THREADS := 1

DESIGN := designs/headstage
SKY_NETLIST := build/render/sky130A/headstage.spice
SKY_GDS := build/layout/sky130A/headstage.gds

.PHONY: check test render layout layout-check signoff clean

check: test render layout layout-check signoff

test:
	$(PYTHON) -m pytest -q tests

render: $(SKY_NETLIST)

$(SKY_NETLIST): $(DESIGN)/headstage.sp.j2 $(DESIGN)/sky130A/sizes.toml saunter/render.py
	$(PYTHON) -m saunter render $(DESIGN) --kit sky130A --out $@

layout: $(SKY_GDS)

layout-check: $(SKY_GDS)
	$(KLAYOUT_PYTHON) layout/checks/guard_ring.py $(SKY_GDS)

signoff: render layout
	signoff run signoff/headstage_sky130.toml

clean:
	rm -rf build
