# sequencer through the stock ORFS flow on ihp-sg13g2, run by flow/run.py
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ALKIS_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ALKIS_ROOT)/flow/sequencer.sdc

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The kit's power grid needs a core wider than about 54 um for its TopMetal1 straps,
# which leaves the few cells of the sequencer at a low utilisation.
export DIE_AREA = 0 0 130 130
export CORE_AREA = 20 20 110 110
export PLACE_DENSITY = 0.6

# The kit's Liberty limits fanout to 8, on the clock tree too. Both clocks also drive
# the phase decode as data. CTS takes those gates for macro sinks and, balancing
# them against the registers, fills the die with some 16,000 delay buffers, so we
# build the tree without that balancing.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -no_insertion_delay

# The platform's tracks miss the cell grid, so we lay our own on Metal1 to Metal5.
export MAKE_TRACKS = $(ALKIS_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(ALKIS_ROOT)/flow/fastroute.tcl

# fillers only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
