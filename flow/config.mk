FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rentrack_logic
export DESIGN_NICKNAME = rentrack_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/rentrack_integral.sv $(PROJECT_ROOT)/rtl/rentrack_band_search.sv \
	$(PROJECT_ROOT)/rtl/rentrack_drift.sv $(PROJECT_ROOT)/rtl/rentrack_registers.sv \
	$(PROJECT_ROOT)/rtl/rentrack_lock_detect.sv $(PROJECT_ROOT)/rtl/rentrack_line_control.sv \
	$(PROJECT_ROOT)/rtl/rentrack_sequencer.sv $(PROJECT_ROOT)/rtl/rentrack_logic.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# CORNERS
# The kit has no 1.71 V view, so the slow corner is the 1.60 V one at 100 C and the
# fast corner the 1.95 V one at -40 C, both outside the supply range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# TIMING REPAIR
# The flow's own repair after the tree is skipped and redone in the post-CTS step,
# once the SDC has been read again against the built tree.
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl
export RENTRACK_CONSTRAINTS = $(FLOW_SOURCE)/constraint.sdc

export TNS_END_PERCENT = 100
