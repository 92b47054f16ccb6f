export DESIGN_NAME = lunboost_seq
export DESIGN_NICKNAME = lunboost_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lunboost_seq.sv
export SYNTH_HDL_FRONTEND = slang
# the clock gate of the RTL maps to the kit's sg13g2_lgcp_1
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
# flat names without dots, which Icarus cannot match in an SDF file
export SYNTH_HIER_SEPARATOR = _
export SDC_FILE = $(PROJECT_ROOT)/flow/lunboost_seq.sdc
export LUNBOOST_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl

# clock tree and repair
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The tree is built below the clock gate only. The free-running clock reaches five clock pins
# (the gate and four synchroniser flip-flops), and a tree there would toggle in every state.
export CTS_ARGS = -clk_nets clock_gate_GCK -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fillers only, because decap cells inserted after routing are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
