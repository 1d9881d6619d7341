ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the asap7 kit)
endif
CORNER ?= tt
PYTHON ?= .venv/bin/python
XSCHEM = xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
KIT_NETLIST = $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_L.sp

RTL = $(addprefix rtl/,kalvex_pkg.sv deser.sv regs.sv sequencer.sv offset_cal.sv lms.sv margin_scan.sv prbs.sv kalvex_logic.sv)

CELLS := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: netlist sim lane budget bist lint datasheet test clean

netlist: $(NETLISTS) build/kit/stdcells.sp

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

build/xschem/%.spice: xschem/cells/%.sch $(wildcard xschem/devices/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) $<
	@test -s $@

# the kit's netlist names devices M and gives w=, which ngspice refuses with
# these models, so hand runs use a copy with both mended
build/kit/stdcells.sp: $(KIT_NETLIST)
	@mkdir -p build/kit
	sed -E 's/^M/NM/; s/ W=[^ ]+//' $< > $@

sim: netlist $(PYTHON)
	$(PYTHON) -m kalvex.handsim $(DECK) --corner $(CORNER)

lane: netlist $(PYTHON)
	$(PYTHON) benches/lane.py --corner $(CORNER)

budget: netlist $(PYTHON)
	$(PYTHON) benches/budget.py --corner $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)

datasheet: $(PYTHON)
	$(PYTHON) -m kalvex.datasheet

lint:
	verilator --lint-only -Wall $(RTL) --top-module kalvex_logic

bist: netlist $(PYTHON)
	$(PYTHON) benches/logic.py
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/scan.py

test: netlist lint $(PYTHON)
	$(PYTHON) -m pytest -q tests
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/kalvex.toml

clean:
	rm -rf build
