export PLATFORM = ihp-sg13g2

# run.sh copies the RTL into the work folder
export VERILOG_FILES      = $(WORK_HOME)/$(DESIGN_NAME).sv
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# POWER
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# TRACKS AND GLOBAL ROUTE
# Run-time copies of the platform's scripts, written by run.sh. The stock
# tracks miss the cell grid, which makes routing about twice as slow.
export MAKE_TRACKS   = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
# Hold is repaired 0.1 ns beyond zero, for the step from estimated to routed
# parasitics
export HOLD_SLACK_MARGIN = 0.1

# FILL
# Decap cells break Metal1 spacing, so rows are filled with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
