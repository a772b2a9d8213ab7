design_folder := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = wk_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(design_folder)/../../rtl/wk_sequencer.sv
export SDC_FILE = $(design_folder)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
# the core is on the 0.48 um site and 3.78 um row grid, with about 20 um left for the power ring
export DIE_AREA = 0 0 180 180
export CORE_AREA = 20.16 18.9 160.32 158.76

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# the kit's fanout limit of 8 binds the tree too, at the leaves and along the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# wenkeep.flow writes tracks on the cells' grid into the run folder, because the platform's miss it.
# The platform's FASTROUTE_TCL is dropped so that the flow applies the layer adjustment below.
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# fill cells only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
