export DESIGN_NAME = whinchat_ctrl
export DESIGN_NICKNAME = whinchat_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/whinchat_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/whinchat_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SLOW AND FAST CORNERS
# Each lies beyond the supply and temperature range (1.7 to 1.9 V, -40 to 85 C) on its own side.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# PORTS
# Only the inputs are buffered. Each DAC output leaves from its own mask gate,
# because an output buffer adds about 0.25 ns at the slow corner to a path
# whose budget is 2.6 ns.
export BUFFER_PORTS_ARGS = -inputs


# SIZING
# The platform holds resizing to cells of the same footprint, which leaves the
# output paths about 0.1 ns slower at the slow corner.
override export MATCH_CELL_FOOTPRINT = 0

# CLOCK TREE
# No dummy loads are added to balance the tree's leaves, and up to 40 flops
# within 100 um share a leaf buffer. The stock tree took about 45 cells, and
# this one 16 with more slack at both corners.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -sink_clustering_size 40 -sink_clustering_max_diameter 100
