# cistherm control logic

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# design
export DESIGN_NAME = cistherm_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/cistherm_ctrl.sv
export VERILOG_TOP_PARAMS = CYCLES 1024
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair timing at the slow and fast corners, which sign-off times, and fix hold
# with 0.1 ns to spare for its 5% derate of the clock tree.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.70

# Put the Metal1 to Metal5 tracks on the tech LEF pitches, so that they fall on
# the site and row grid. The platform's own tracks give nearly every placed cell
# its own pin access pattern, which triples the routing time.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# one thread, fixed seed
export NUM_CORES = 1
export OR_SEED = 1
