export DESIGN_NAME = seq

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(FLOW_DIR)/common.mk

export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# FLOORPLAN
# No power ring, so the core is sized from the cells. Synthesis gives 1,994 um2
# of cells, which fill 59 % of a core 124 sites wide and 15 rows high and leave
# room for the clock tree and hold buffers. The die adds five sites on either
# side and a row above and below for the pins, so its edges stay on the cell
# grid. The core starts on a site in x and on a row in y, which the floorplan
# would otherwise enforce by moving it.
export DIE_AREA  = 0 0 64.32 64.26
export CORE_AREA = 2.40 3.78 61.92 60.48

# PLACE
# The cells need a density above the platform's 0.65 in this core, which
# global placement would otherwise raise by itself
export PLACE_DENSITY = 0.70
