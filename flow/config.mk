# calctl on sky130hd
export DESIGN_NAME     = calctl
export DESIGN_NICKNAME = calctl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/calctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis; post_cts.tcl reads the SDC by this name.
export CALCTL_CONSTRAINTS = $(DESIGN_DIR)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 40

# corners: slow and fast Liberty, repaired together
LIBRARY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# timing repair after the clock tree
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
