FLOW_SOURCE := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)../rtl/trim_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# abc maps for the ring, the fastest clock
export ABC_CLOCK_PERIOD_IN_PS = 700

# the platform's power ring and its top-metal stripes, 75.6 um apart, set the core's size
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.4

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# the Liberty's fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree builder delays the ring's register branch to match the ring's clock gate, so the
# synchronised enable reached the gate 140 ps late at the slow corner. Build it without
# insertion delay.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE)

# decap cells break rule M1.b, so the gaps take fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export MAKE_TRACKS = $(FLOW_SOURCE)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)fastroute.tcl
