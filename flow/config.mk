export PLATFORM     = ihp-sg13g2
export DESIGN_NAME  = fogs_encoder

export VERILOG_FILES = $(realpath $(DESIGN_DIR)/../rtl/fogs_encoder.sv)
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# one thread, so that a run repeats exactly
export NUM_CORES = 1

# every output leaves through its own and-or gate, and every data bit enters
# through its own hold gate
export SYNTH_KEEP_MODULES = fogs_encoder_gate fogs_encoder_hold

# buffers on the outputs only, so that a toggling D in power-down meets no cell
# ahead of its hold gate
export BUFFER_PORTS_ARGS = -outputs

# the macrocell's DVDD corners, 1.08 V at 125 C and 1.32 V at -40 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan. the kit's power grid needs a core of at least 54 um for its
# TopMetal1 straps, so the core is 60 um square and mostly empty
export DIE_AREA = 0 0 96 96
export CORE_AREA = 18 18 78 78
export PLACE_DENSITY = 0.6

# clock tree, fanout limit of 8 in the kit's Liberty
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing on the cells' own grid
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
