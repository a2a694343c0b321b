FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_fsm
export PLATFORM = sky130hd

# place the netlist of make fsm, which the whole-circuit benches simulate
export SYNTH_NETLIST_FILES = $(FLOW_DIR)../build/cal_fsm/cal_fsm.v
export SDC_FILE = $(FLOW_DIR)cal_fsm.sdc
export CAL_FSM_SDC = $(SDC_FILE)

# VOUT runs from 0.9 to 1.95 V. No view of the kit goes below 1.28 V, so the slow
# corner is its slowest view and the fast corner its fastest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the netlist brings its own port buffers, and timing-driven placement removes every buffer
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

export CORE_UTILIZATION = 60
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.75

export HOLD_SLACK_MARGIN = 0.1

# The stock tree of clkbuf_16 with delay buffers that balance the gated registers
# against the synchroniser put the block at 3.7 uW at the fast corner, against 0.4 uW
# with this one. Small clock buffers and no insertion delay, so hold is repaired on data.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2} \
    -root_buf sky130_fd_sc_hd__clkbuf_2 -sink_clustering_buffer sky130_fd_sc_hd__clkbuf_2 \
    -no_insertion_delay -dont_use_dummy_load

# port budgets count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)final_slack.tcl

export NUM_CORES ?= 1
