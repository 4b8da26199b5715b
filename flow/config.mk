# Stage logic on the stock flow

export DESIGN_NAME = stage_logic
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# Read the SystemVerilog with slang. The decoder comes as the kit cells that the decks simulate
# (make logic); its keep_hierarchy keeps them whole through synthesis.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/build/mcs_decoder_syn.v \
                       $(PROJECT_DIR)/rtl/cal_engine.sv \
                       $(PROJECT_DIR)/rtl/stage_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Fix the decoder's cells and nets (dont_touch) before the floorplan
export PRE_FLOORPLAN_TCL = $(WORK_HOME)/keep_decoder.tcl

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.5

# Clock tree: Liberty's fanout limit of 8 binds it too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and routing layers
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
