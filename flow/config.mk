# ----------------------------------------------------------------------------
# config.mk  stock flow settings of the decimator back-end
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CELLS    := $(abspath $(FLOW_DIR)/../cells)
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dunlin_backend
export PLATFORM    = sky130hd

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(CELLS)/dunlin_count.sv \
                            $(CELLS)/dunlin_sinc3.sv \
                            $(CELLS)/dunlin_backend.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, and the post-tree
# script reads the constraints again from this name.
export DUNLIN_SDC         = $(FLOW_DIR)/constraint.sdc

# The flow cannot read the period from this SDC, so abc gets it here.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# The kit's full adders take about 1 ns a stage at the slow corner, which the
# mark count cannot afford, so abc builds the adders from gates.
export ADDER_MAP_FILE :=

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# At 1.60 V the cells are slower cold than hot, so the slow corner is cold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

# The port budgets follow the built tree, so setup and hold are repaired once
# the constraints have been read again after it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export NUM_CORES = 2
