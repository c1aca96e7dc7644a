# rioneuron build and run targets

PYTHON ?= python3
PYTHON_EXE ?= python3
BUILD  := build
COSIM  := $(BUILD)/cosim
LAYOUT := $(BUILD)/layout
FLOW   := $(BUILD)/flow
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/rioneuron.toml
CONFIGS := signoff/ota_core.toml signoff/charge_core.toml $(CONFIG)
PYDEPS := $(BUILD)/requirements.stamp
CROSSINGS := crossings/crossings.toml
SIGNOFF_RUN ?= $(BUILD)/signoff/rioneuron

.PHONY: all cosim layout merged layout-png flow pattern logic crossings headroom parasitics datasheet spiketrains test clean

all: cosim layout merged

# Python requirements, installed once per build tree. No pip cache, so an
# empty or missing HOME is fine.
$(PYDEPS): requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# controller for ngspice's d_cosim, built by Verilator through vlnggen
cosim: $(COSIM)/neuron_ctrl_cosim.so

$(COSIM)/neuron_ctrl_cosim.so: rtl/neuron_ctrl.sv rtl/neuron_ctrl_cosim.sv
	mkdir -p $(COSIM)
	cat $^ > $(COSIM)/neuron_ctrl_cosim.v
	cd $(COSIM) && ngspice vlnggen neuron_ctrl_cosim.v > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -s $@

# ota_core and charge_core drawn by Magic from the kit's device generators
layout: $(LAYOUT)/ota_core.gds $(LAYOUT)/charge_core.gds

$(LAYOUT)/ota_core.gds: layout/ota_core.tcl
	mkdir -p $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_core.tcl > $(LAYOUT)/ota_core.log 2>&1 || (cat $(LAYOUT)/ota_core.log; exit 1)
	test -s $@

# Magic's flat extraction, as signoff makes it, with each group of parallel fingers
# as one device. The neuron's configuration simulates this netlist. It is kept out
# of layout, because the extraction refuses a layout that does not match its
# schematic, which ota_core's own layout fault needs to reach its lvs check.
merged: $(BUILD)/merged/ota_core.spice

$(BUILD)/merged/ota_core.spice: $(LAYOUT)/ota_core.gds rioneuron/merge_fingers.py
	signoff extract signoff/ota_core.toml ota_core > $(LAYOUT)/ota_core_extract.log 2>&1 || (cat $(LAYOUT)/ota_core_extract.log; exit 1)
	$(PYTHON) -m rioneuron.merge_fingers $(BUILD)/extracted/ota_core.spice $@

# charge_core reads its transistors from the schematics
$(LAYOUT)/charge_core.gds: layout/charge_core.tcl layout/mim_unit.tcl spice/synapse.spice spice/integrator_network.spice spice/trimdac.spice
	mkdir -p $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/charge_core.tcl > $(LAYOUT)/charge_core.log 2>&1 || (cat $(LAYOUT)/charge_core.log; exit 1)
	test -s $@

# picture of the layout for the design notes, with KLayout's Python module
layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py ota_core
	$(PYTHON_EXE) layout/layout_png.py charge_core

# controller through the stock ORFS flow on sky130hd, with its slack, violations and power
flow:
	bash flow/run.sh $(FLOW)

# 100-cycle pattern at the typical corner, fires against the ideal and a membrane plot
pattern: all $(PYDEPS)
	signoff sim $(CONFIG) pattern --corner tt
	$(PYTHON) -m rioneuron.pattern_check --plot doc/membrane_tt.png $(BUILD)/signoff/rioneuron.sim.pattern/spec/pattern/tt

# controller benches in Icarus: the self-checking bench around the model and the reset test
logic:
	$(PYTHON) -m rioneuron.logic_bench logic $(BUILD)/logic/logic
	$(PYTHON) -m rioneuron.logic_bench logic_reset $(BUILD)/logic/logic_reset

# block benches at the crossing corners, outside CI, two runs at a time
# A miss makes signoff exit 1, so its status is ignored here and the table script
# fails on any figure that a run did not leave.
crossings: all $(PYDEPS)
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings/logs
	$(PYTHON) -m rioneuron.crossings_table commit doc/crossings.rst > $(BUILD)/crossings/commit
	$(PYTHON) -m rioneuron.crossings_table runs $(CROSSINGS) | xargs -P2 -L1 sh -c \
	  'echo "$$0 at $$1"; signoff sim -j 1 --out $(BUILD)/crossings/$$0/$$1 $(CROSSINGS) $$0 --corner $$1 > $(BUILD)/crossings/logs/$$0.$$1.log 2>&1 || true'
	$(PYTHON) -m rioneuron.crossings_table table --commit "$$(cat $(BUILD)/crossings/commit)" \
	  $(CROSSINGS) $(BUILD)/crossings doc/crossings.rst

# Parasitic figures of the extracted charge core at the three corners, into
# doc/parasitics.rst. A missed row makes signoff exit 1, so its status is ignored
# here and the table fails on any report that a run did not leave.
parasitics: layout $(PYDEPS)
	rm -rf $(BUILD)/parasitics && mkdir -p $(BUILD)/parasitics
	for corner in tt ss_cold ff_hot; do \
	  signoff sim -j 1 --out $(BUILD)/parasitics/$$corner signoff/charge_core.toml parasitics --corner $$corner \
	    > $(BUILD)/parasitics/$$corner.log 2>&1 || true; \
	done
	$(PYTHON) -m rioneuron.parasitics table $(BUILD)/parasitics doc/parasitics.rst

# datasheet plots and results tables from the run that make test leaves, or from
# SIGNOFF_RUN with COMMIT naming the commit it was run on
datasheet: $(PYDEPS)
	$(PYTHON) -m rioneuron.datasheet_plots $(SIGNOFF_RUN) doc
	$(PYTHON) -m rioneuron.datasheet_tables $(SIGNOFF_RUN) doc/datasheet.rst $(if $(COMMIT),--commit $(COMMIT))

# saturation margins of the Ahuja cascode and its sink on the amplifier's schematic,
# at the specification's three corners, outside CI
headroom: $(PYDEPS)
	for corner in tt ss_cold ff_hot; do \
	  signoff sim -j 1 --out $(BUILD)/headroom/$$corner headroom/headroom.toml headroom --corner $$corner || exit 1; \
	done

# A million cycles a corner on the model alone, with the parameters and noise
# figures of the run that make test leaves (or SIGNOFF_RUN). The table goes into
# doc/spiketrains.rst.
spiketrains: $(PYDEPS)
	$(PYTHON) -m rioneuron.spiketrains $(SIGNOFF_RUN) doc/spiketrains.rst --commit $(or $(COMMIT),$$(git rev-parse --short HEAD))

# Both sign-offs run at once, each to its own log, which is printed when both end.
test: all $(PYDEPS)
	$(PYTHON) -m pytest -q tests
	rm -rf $(BUILD)/test && mkdir -p $(BUILD)/test
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(BUILD)/test/$$name.log 2>&1; echo $$? > $(BUILD)/test/$$name.status ) & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat $(BUILD)/test/$$name.log; \
	  [ "$$(cat $(BUILD)/test/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
