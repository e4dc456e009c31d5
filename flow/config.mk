# ORFS design configuration of the sequencer (rtl/seq.sv) on ihp-sg13g2. flow/seq_flow.sh sets
# SEQ_ROOT (the project's root) and runs the stock flow with this file as DESIGN_CONFIG.
export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/seq.sdc
# SystemVerilog through the slang front end built into Yosys.
export SYNTH_HDL_FRONTEND = slang

# Both Liberty corners in every timing step: the flow repairs setup at the slow one and hold at
# the fast one in the same session (the stock flow repairs one corner otherwise). Hold is
# repaired to 0.2 ns: with 0.1 ns the routed, extracted block kept 0.095 ns.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# About 20 cells: the smallest core that the platform's power ring fits (100 um or more, 20 um
# inside the die).
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# Clock tree: Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a 0.3 global-route adjustment (the platform's tracks miss it).
export MAKE_TRACKS   = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# Fill cells alone: the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The flow's only seed.
export OR_SEED = 1
