# OVECIM controller flow

export OVECIM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export OVECIM_ROOT := $(abspath $(OVECIM_FLOW)/..)

export DESIGN_NAME = ovecim_ctrl
export DESIGN_NICKNAME = ovecim_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(OVECIM_ROOT)/rtl/ovecim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(OVECIM_FLOW)/constraint.sdc

# SDC_FILE is unset after the clock tree, so post_cts.tcl reads this name
export OVECIM_SDC = $(OVECIM_FLOW)/constraint.sdc

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(OVECIM_FLOW)/tracks.tcl

# keep the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets count from the tree's mean arrival, which exists only
# after CTS. The stock repair there is skipped and post_cts.tcl runs it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(OVECIM_FLOW)/post_cts.tcl

# route on the cells' grid
export FASTROUTE_TCL = $(OVECIM_FLOW)/fastroute.tcl
