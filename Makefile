# rioneuron build and run targets

PYTHON ?= python3
BUILD  := build
COSIM  := $(BUILD)/cosim
CONFIG := signoff/rioneuron.toml
PYDEPS := $(BUILD)/requirements.stamp
CROSSINGS := crossings/crossings.toml

.PHONY: all cosim pattern crossings test clean

all: cosim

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

# 100-cycle pattern at the typical corner, fires against the ideal and a membrane plot
pattern: all $(PYDEPS)
	signoff sim $(CONFIG) pattern --corner tt
	$(PYTHON) -m rioneuron.pattern_check --plot doc/membrane_tt.png $(BUILD)/signoff/rioneuron.sim.pattern/spec/pattern/tt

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

test: all $(PYDEPS)
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
