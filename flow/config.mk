# vm_encoder in the stock flow

export DESIGN_NAME = vm_encoder
export DESIGN_NICKNAME = vm_encoder
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# read the sources
export VERILOG_FILES = $(RTL_DIR)/vm_encoder.sv
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/vm_encoder.sdc

# Synthesis takes the table for a 512 by 13 ROM and maps it to gates, so the
# memory limit is raised above its 6656 bits.
export SYNTH_MEMORY_MAX_BITS = 8192

# The flow unsets SDC_FILE before clock tree synthesis, so the hook after it
# reads the constraints under this name.
export ENCODER_SDC = $(FLOW_DIR)/vm_encoder.sdc

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# size the core
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# A spare site on each side of every cell leaves Metal2 room to reach the
# pins. It halves the time of pin access and detailed routing.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Hook scripts are written by flow/run.tcl beside the flow's working folders.
HOOKS_DIR = $(WORK_HOME)/hooks
export MAKE_TRACKS = $(HOOKS_DIR)/tracks.tcl
export FASTROUTE_TCL = $(HOOKS_DIR)/fastroute.tcl
export POST_CTS_TCL = $(HOOKS_DIR)/post_cts.tcl

# Liberty's fanout limit of 8 binds the clock tree too, and its root needs
# buffers along the run.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the built tree, so timing is repaired after CTS by
# the hook, once the constraints are read again.
export SKIP_CTS_REPAIR_TIMING = 1

# Decaps carry Metal1 across their body, which the router has not seen when
# the fill goes in after routing, so the fill is plain filler cells.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
