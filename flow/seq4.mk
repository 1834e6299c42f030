export DESIGN_NAME = seq4

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(FLOW_DIR)/common.mk

export SDC_FILE = $(FLOW_DIR)/seq4.sdc

# FLOORPLAN
# The die is held to the block's budget of 5,000 um2, and synthesis gives
# 4,235 um2 of cells, so the core spans the die in x (124 sites) and holds 21
# rows, 4,725 um2. The floorplan starts the core on a multiple of the row
# height, which leaves the bottom row empty. The vias from the rails to the
# TopMetal1 straps reach 0.63 um beyond the outer rails, and the die ends
# exactly there, so no shape lies outside the LEF's outline.
export DIE_AREA  = 0 0 59.52 83.79
export CORE_AREA = 0 3.78 59.52 83.16

# PLACE
# Global placement would raise a lower density to this one by itself
export PLACE_DENSITY = 0.96

# Outputs are left without port buffers. A buf_1 on each of the 19 outputs
# takes 138 um2 that the core does not have, and the flops drive the level
# shifters as strongly.
export BUFFER_PORTS_ARGS = -inputs

# CLOCK TREE
# The flow's own arguments, without dummy loads. Their outputs have no net, so
# the routed block would keep drivers that have no parasitics.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
    -dont_use_dummy_load

# REPAIR
# With the 0.1 ns margin, 11 delay cells (180 um2) went to synchroniser pairs
# that already had 0.075 ns of hold slack
export HOLD_SLACK_MARGIN = 0.05
