ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the asap7 kit)
endif
CORNER ?= tt
PYTHON ?= .venv/bin/python
XSCHEM = xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
KIT_NETLIST = $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_L.sp

RTL = $(addprefix rtl/,kalvex_pkg.sv clock_gate.sv deser.sv regs.sv sequencer.sv offset_cal.sv lms.sv margin_scan.sv prbs.sv kalvex_logic.sv)

CELLS := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: netlist sim lane lane16 budget bist flow lint wireload crossings datasheet test clean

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

lane16: netlist $(PYTHON)
	$(PYTHON) benches/lane.py --corner tt --rate 16e9

# the flow bench of CI by hand, and the routed layout's picture
flow: $(PYTHON)
	$(PYTHON) benches/flow.py
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} doc/plots/plot_layout.py build/flow/bench/orfs

budget: netlist $(PYTHON)
	$(PYTHON) benches/budget.py --corner $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)

WIRELOAD_CORNER = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)
WIRELOAD_CONFIG ?= signoff/kalvex.toml
WIRELOAD_NETLISTS ?= build/xschem
WIRELOAD_RUNS ?= build/wireload
WIRELOAD_NOMINAL = $(WIRELOAD_RUNS)/$(WIRELOAD_CORNER)_wirescale1
WIRELOAD_DOUBLED = $(WIRELOAD_RUNS)/$(WIRELOAD_CORNER)_wirescale2
WIRELOAD_FAILURES = $(WIRELOAD_RUNS)/$(WIRELOAD_CORNER)_failures.txt
WIRELOAD_COMMAND = make wireload CORNER=$(WIRELOAD_CORNER) WIRELOAD_CONFIG=$(WIRELOAD_CONFIG) WIRELOAD_NETLISTS=$(WIRELOAD_NETLISTS) WIRELOAD_RUNS=$(WIRELOAD_RUNS)

# the lane and budget benches set wirescale after signoff's header, so at 2 they
# run inside the wireload bench, while the dfe and gainstage decks take --at.
# both scales run side by side, and every step runs and records its failure, so the
# table keeps what was measured
wireload: netlist $(PYTHON)
	@mkdir -p $(WIRELOAD_RUNS)
	@rm -f $(WIRELOAD_FAILURES)
	sed 's|^schematic = .*|schematic = "$(WIRELOAD_NETLISTS)/{cell}.spice"|' $(WIRELOAD_CONFIG) > $(WIRELOAD_RUNS)/kalvex.toml
	(signoff sim $(WIRELOAD_RUNS)/kalvex.toml lane budget dfe gainstage --corner $(WIRELOAD_CORNER) -j 2 \
		--out $(WIRELOAD_NOMINAL) || echo "signoff sim at wirescale 1" >> $(WIRELOAD_FAILURES)) & \
	(signoff sim $(WIRELOAD_RUNS)/kalvex.toml wireload dfe gainstage --corner $(WIRELOAD_CORNER) --at wirescale=2 -j 1 \
		--out $(WIRELOAD_DOUBLED) || echo "signoff sim at wirescale 2" >> $(WIRELOAD_FAILURES)) & \
	wait
	$(PYTHON) -m kalvex.wireload --corner $(WIRELOAD_CORNER) --command "$(WIRELOAD_COMMAND)" \
		--nominal $(WIRELOAD_NOMINAL) --doubled $(WIRELOAD_DOUBLED) --output doc/wireload.md \
		|| echo "table" >> $(WIRELOAD_FAILURES)
	$(PYTHON) doc/plots/plot_eye.py $(WIRELOAD_NOMINAL)/spec/lane/$(WIRELOAD_CORNER) \
		|| echo "eye plot at wirescale 1" >> $(WIRELOAD_FAILURES)
	$(PYTHON) doc/plots/plot_eye.py $(WIRELOAD_DOUBLED)/spec/wireload/$(WIRELOAD_CORNER)_wirescale_2.0/lane \
		|| echo "eye plot at wirescale 2" >> $(WIRELOAD_FAILURES)
	@if test -s $(WIRELOAD_FAILURES); then echo "make wireload failed in:"; cat $(WIRELOAD_FAILURES); exit 1; fi

CROSSINGS_CORNERS ?= slow_cold fast_hot passives_high passives_low slow_passives_low fast_passives_high
CROSSINGS_BENCHES ?= lane gainstage offset_loop dfe slicer
CROSSINGS_JOBS ?= 1
CROSSINGS_BASE ?= signoff/kalvex.toml
CROSSINGS_RUNS ?= build/crossings
CROSSINGS_CONFIG = $(CROSSINGS_RUNS)/kalvex.toml
CROSSINGS_FAILURES = $(CROSSINGS_RUNS)/failures.txt
CROSSINGS_COMMAND = $(strip make crossings $(foreach name,CORNERS BENCHES BASE RUNS,$(if \
	$(filter command line environment,$(origin CROSSINGS_$(name))),CROSSINGS_$(name)="$(strip $(CROSSINGS_$(name)))")))

# the crossings are corners of a configuration in build/ only, which includes
# the project's own and so the locked corners and rows. Each crossing runs in
# its own signoff sim beside the others, and every step records its failure,
# so the page keeps what was measured
crossings: netlist $(PYTHON)
	@mkdir -p $(CROSSINGS_RUNS)
	@rm -f $(CROSSINGS_FAILURES)
	$(PYTHON) -m kalvex.crossings config --base $(CROSSINGS_BASE) --output $(CROSSINGS_CONFIG)
	signoff validate $(CROSSINGS_CONFIG)
	for corner in $(CROSSINGS_CORNERS); do \
		(signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner -j $(CROSSINGS_JOBS) \
			--out $(CROSSINGS_RUNS)/$$corner > $(CROSSINGS_RUNS)/$$corner.log 2>&1 \
			|| echo "signoff sim at $$corner, see $(CROSSINGS_RUNS)/$$corner.log" >> $(CROSSINGS_FAILURES)) & \
	done; \
	wait
	$(PYTHON) -m kalvex.crossings table --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_RUNS) \
		--corners "$(CROSSINGS_CORNERS)" --benches "$(CROSSINGS_BENCHES)" --command '$(CROSSINGS_COMMAND)' \
		--output doc/crossed_corners.rst --failures $(CROSSINGS_FAILURES) || echo "table" >> $(CROSSINGS_FAILURES)
	@if test -s $(CROSSINGS_FAILURES); then echo "make crossings failed in:"; cat $(CROSSINGS_FAILURES); exit 1; fi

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
