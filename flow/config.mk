flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
lib_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = testctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/testctl.sv)
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(flow_dir)/tristate.tcl

# The flow reads the synthesis target from the SDC by pattern, which misses
# a period set through a variable, so the 50 ns is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the flow repairs without the sign-off derate, so hold is overfixed
export HOLD_SLACK_MARGIN = 0.25

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
