export DESIGN_NAME = jerwin_cal
export PLATFORM    = sky130hd

export JERWIN_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export JERWIN_SDC  := $(JERWIN_FLOW)/jerwin_cal.sdc

export VERILOG_FILES      = $(JERWIN_FLOW)/../rtl/jerwin_cal.sv
export SDC_FILE           = $(JERWIN_SDC)
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# The port budgets count from the built tree, so the stock repair after CTS is
# skipped and repeated in POST_CTS_TCL with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(JERWIN_FLOW)/post_cts.tcl

export NUM_CORES = 2
