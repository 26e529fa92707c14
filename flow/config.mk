export PLATFORM = sky130hd
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# synthesis
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export IO_DELAYS_TCL = $(FLOW_DIR)/io_delays.tcl

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
# A power strap can fall on the core's edge, and the margin keeps its via stacks clear of the pins.
export CORE_UTILIZATION = 40
export CORE_MARGIN = 5
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 17
# The detailed router reuses the access points of global routing instead of computing them again.
export DETAILED_ROUTE_ARGS = -no_pin_access -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1

# antenna repair
# The flow's own repairs are replaced by the two scripts below, which add only diodes and run pin
# access for them before routing again.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/antennas.tcl
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/route_antennas.tcl
