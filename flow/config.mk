export DESIGN_NAME = julion_sequencer
export DESIGN_NICKNAME = julion_sequencer
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/julion_sequencer.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The stock flow reads the clock period from the SDC as picoseconds, but the SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 30517578
export ABC_AREA = 1

# CORNERS
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# TIMING REPAIR
# Port budgets count from the clock tree's mean arrival, so the constraints are
# read again once the tree exists and the repair runs after that.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export JULION_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
