# Sequencer flow configuration

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME = kumiko_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/kumiko_seq.sv
export SDC_FILE = $(FLOW_SOURCE)/kumiko_seq.sdc

# Read SystemVerilog through slang, and keep one flop for every output as the
# project's own synthesis does, although several outputs carry equal values
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(FLOW_SOURCE)/keep_registers.tcl

# Floorplan on the site and row grid. The core is wider than the logic needs,
# since the platform's grid puts its first TopMetal1 strap pair 13.6 um in
# and needs 54 um for it.
export DIE_AREA = 0 0 95.04 94.5
export CORE_AREA = 18.24 18.9 76.8 75.6
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl

# Clock tree within the kit's fanout limit of 8, on the gated clock alone.
# CLK itself stays unbuffered, so that the latch's AND gate and the OR gate of
# the clock gate take the same edge. A tree on CLK delays the latch to match
# the state flops, and the latch then stays open long after the OR gate's A
# input has fallen. The AND gate's own delay is covered by the latch's hold
# check against PD launched at the falling edge.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -clk_nets gated_clock

# Repair at both corners, on the kit's own Liberty that the reports read too
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export PRE_CTS_TCL = $(FLOW_SOURCE)/gating_checks.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCE)/gating_checks.tcl

# Route
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
