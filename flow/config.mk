# ORFS configuration of the converter logic on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = vcoadc_logic_block
export DESIGN_NICKNAME = vcoadc_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/vcoadc_f2d.sv \
                       $(PROJECT_DIR)/rtl/vcoadc_ctrl.sv \
                       $(FLOW_DIR)/vcoadc_logic_block.sv
export SDC_FILE = $(FLOW_DIR)/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC cannot read the period from an SDC that computes it
export ABC_CLOCK_PERIOD_IN_PS = 195312

# Both library corners, so that repair sees slow setup and fast hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# No decap cells in the fill, which comes after routing and would not be clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
