# iglrefcal SAR on sky130hd

export DESIGN_NAME = iglrefcal_sar
export DESIGN_NICKNAME = iglrefcal_sar
export PLATFORM = sky130hd

# Read the RTL with Yosys's own frontend
# slang refuses a flop with both an asynchronous set and clear, which the sleep
# flops need, so SYNTH_HDL_FRONTEND is left at its default.
export VERILOG_FILES = $(IGLREFCAL_ROOT)/rtl/iglrefcal_sar.sv
export SDC_FILE = $(IGLREFCAL_ROOT)/flow/iglrefcal_sar.sdc

# Slow and fast corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 74.80
export PLACE_DENSITY = 0.45

# Timing repair after the clock tree, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/post_cts.tcl
export SAR_SDC = $(IGLREFCAL_ROOT)/flow/iglrefcal_sar.sdc
export HOLD_SLACK_MARGIN = 0.1
