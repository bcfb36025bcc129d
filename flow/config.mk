FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ladclk_ctrl
export PLATFORM = sky130hd

# the RTL's wire view of the lock delay is replaced by the chain of kit cells
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %/ladclk_lock_delay.sv,$(wildcard $(RTL_DIR)/*.sv)) \
                       $(FLOW_DIR)/ladclk_lock_delay.sv
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SDC_FILE = $(FLOW_DIR)/ladclk_ctrl.sdc
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_delay.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/release_delay_inputs.tcl
export POST_CTS_TCL = $(FLOW_DIR)/keep_delay.tcl

# The tree builder would otherwise balance the CKFB register tree against the 3 ns of the lock
# delay chain, which it takes for a sink's insertion delay, and so move every register's sample.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# global routing has found the pins' access points already
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Margins over the 5% derate of the sign-off timing. The hold margin is the larger because the
# removal check of the flop behind the CKFB delay chain carries the derate of the chain's 3.4 ns at ss.
export SETUP_SLACK_MARGIN = 0.4
export HOLD_SLACK_MARGIN = 0.4

# a sparse core routes in fewer router iterations
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
