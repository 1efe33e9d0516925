# Readout logic on sky130hd

export DESIGN_NAME = readout_logic
export PLATFORM    = sky130hd

# Sources from the file list
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
RTL_FILE_LIST ?= $(PROJECT_DIR)/rtl/files.txt
RTL_SOURCES   := $(shell sed -e 's/\#.*//' $(RTL_FILE_LIST))
export VERILOG_FILES = $(foreach file,$(RTL_SOURCES),$(if $(filter /%,$(file)),$(file),$(PROJECT_DIR)/$(file)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads this copy of the path.
export READOUT_SDC_FILE := $(SDC_FILE)

# Synthesis
export SYNTH_ARGS = -noabc
export ADDER_MAP_FILE :=

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100

# Repair at the slow and the fast corner together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the tree
# The port budgets follow the built tree, so the hook sources the SDC again and repairs timing itself.
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_DETAIL_PLACE_TCL  = $(PROJECT_DIR)/flow/pad_tie_cells.tcl
export PRE_CTS_TCL           = $(PROJECT_DIR)/flow/pad_tie_cells.tcl
export POST_CTS_TCL          = $(PROJECT_DIR)/flow/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(PROJECT_DIR)/flow/pad_tie_cells.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_slack.tcl

export EQUIVALENCE_CHECK = 0
export REMOVE_CELLS_FOR_EQY = sky130_fd_sc_hd__tapvpwrvgnd*
