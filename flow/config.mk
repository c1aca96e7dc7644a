# ORFS design configuration of neuron_ctrl on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = neuron_ctrl
export DESIGN_NICKNAME = neuron_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/neuron_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/neuron_ctrl.sdc

# Repair and timing at the kit's slow and fast corners, which lie beyond the
# neuron's 1.71 to 1.89 V and 0 to 85 C on both sides.
SKY130_LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5

# repair
export HOLD_SLACK_MARGIN = 0.2

# typical corner for the power figure only
export TYPICAL_LIB_FILE = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
