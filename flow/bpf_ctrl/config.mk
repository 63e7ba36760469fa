export DESIGN_NAME = bpf_ctrl
export PLATFORM    = ihp-sg13g2

export BPF_CTRL_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export PROJECT_DIR := $(abspath $(BPF_CTRL_DIR)/../..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/bpf_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BPF_CTRL_DIR)/constraint.sdc

# both corners are timed and repaired, not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The core ring needs 17 um beside the core, and the stock TopMetal1 straps need a core
# about 55 um wide (PDN-0185 below that).
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.4

# Power-down leaves only leakage in the block, so its pins are not buffered and its clock tree,
# which starts behind the clock gate, is built of the smallest buffer.
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST = sg13g2_buf_1

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fixed pins
export IO_CONSTRAINTS = $(BPF_CTRL_DIR)/io.tcl

# tracks on the cells' own grid
export MAKE_TRACKS = $(BPF_CTRL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(BPF_CTRL_DIR)/fastroute.tcl

# The kit's decap cells are kept out of the fill, and the fill is placed before detailed
# routing, so that the router sees it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BPF_CTRL_DIR)/fill.tcl

# worst slack of each corner after extraction, for the flow bench
export POST_FINAL_REPORT_TCL = $(BPF_CTRL_DIR)/corner_slack.tcl
