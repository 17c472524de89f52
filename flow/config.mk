export FLOW_DIR        := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_DIR     := $(abspath $(FLOW_DIR)/..)

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = tx_logic
export DESIGN_NICKNAME = tx_logic

# SOURCES
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export VERILOG_DEFINES = -DTX_FLOW
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The SDC is sourced again after the clock tree, when ORFS has unset SDC_FILE.
export TX_LOGIC_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05


# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
# Timing-driven global placement stops in OpenSTA (RequiredCmp assertion) on this design.
export GPL_TIMING_DRIVEN = 0
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# PLACEMENT
export DONT_BUFFER_PORTS = 1
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/port_buffers.tcl

# CLOCK TREE
# The kit's fanout limit of 8 binds the tree too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# FINISH
# Decap cells left among the fillers break detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
