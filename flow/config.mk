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

# The tree builder took the gates that idle and the comparator lines feed as sinks with an
# insertion delay, and balanced the flops against them with 74 delay buffers, which more than
# doubled the detailed routing time. The clocks are asynchronous to each other, so latency is not
# balanced, and trees are built only on the five clock inputs, from clkbuf_2, whose leakage
# counts in standby.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 40 \
	-sink_clustering_max_diameter 100 -buf_list sky130_fd_sc_hd__clkbuf_2 -no_insertion_delay \
	-clk_nets {clk strobe idle cmp_a cmp_b}

# The SDC propagates the clocks once the tree is built, so timing is repaired after it, not in
# the stock CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)post_cts.tcl

# routing
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCES)pre_global_route.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCES)pre_detail_route.tcl
export DETAILED_ROUTE_ARGS = -no_pin_access -or_seed 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5

export OR_SEED = 1
