# lissar_ctrl on the stock flow
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = lissar_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/rtl/lissar_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# The Liberty fanout limit of 8 binds the clock tree as well. Trees are built
# on the gated clocks only, named because the tree search stops at the
# inverter in front of the falling-edge clock gate. The running clock drives
# just the sleep sampler, the valid register, the rising-edge gate and that
# inverter, so it is left unbuffered, and no delay buffers balance it against
# the gated trees. In sleep those few pins are all that the clock toggles.
# The trees use the smallest buffer: each drives at most eight pins at 12 MHz,
# and buf_1 leaves the clock edges under 0.1 ns, where buf_4 drew 2.5 uW more.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
    -sink_clustering_size 8 -clk_nets {clk_run clk_control clk_word clk_code clk_switch clk_units} \
    -no_insertion_delay -dont_use_dummy_load -buf_list {sg13g2_buf_1}

# Repair timing after the tree from our own hook, with the clock propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LISSAR_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# tracks on the cell grid and a lighter routing adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
