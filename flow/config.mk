# ORFS configuration of the ITD counter on sky130hd

# paths from this file's folder, so the flow can run in any work folder
FLOW_SOURCES := $(dir $(lastword $(MAKEFILE_LIST)))

export DESIGN_NAME = itd_counter
export DESIGN_NICKNAME = itd_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCES)../rtl/itd_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)itd_counter.sdc
export ITD_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The tree builder takes the logic that idle and the comparator lines feed as data for clock
# sinks and balances its latency with delay buffers. With its default clkbuf_16 that added 98
# large buffers, whose leakage counts in standby, so the tree is built from clkbuf_2.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
export CTS_CLUSTER_SIZE = 40
export CTS_CLUSTER_DIAMETER = 100

# The SDC propagates the clocks once the tree is built, so timing is repaired after it, not in
# the stock CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)post_cts.tcl

export OR_SEED = 1
