# Controller flow configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = controller
export PLATFORM = sky130hd

# Read the RTL with the two kit flip-flops
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/controller.sv)
export VERILOG_DEFINES = -DSYNTHESIS
export SDC_FILE = $(FLOW_DIR)/controller.sdc

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Repair against both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Port buffers
# Name the buffer, because the resizer otherwise picks the delay buffer
# clkdlybuf4s50_1 for every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Clock tree on clk alone
# Without -clk_nets the tree builder also takes every net that clk reaches
# through the output gates and the ring, and built 86 clock buffers for 72
# gates and flip-flops. repair_timing after global routing stops on ODB-0445
# unless the tree is built without non-default rules.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none -clk_nets clk
