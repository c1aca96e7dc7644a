# rioneuron build and run targets

PYTHON ?= python3
BUILD  := build
COSIM  := $(BUILD)/cosim
CONFIG := signoff/rioneuron.toml
PYDEPS := $(BUILD)/requirements.stamp

.PHONY: all cosim pattern test signoff clean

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

test: all $(PYDEPS)
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
