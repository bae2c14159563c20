export DESIGN_NAME     = stavra_trim
export DESIGN_NICKNAME = stavra_trim
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../rtl/stavra_trim.sv)
export SDC_FILE           = $(DESIGN_DIR)/stavra_trim.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# CORNERS
# Slow is ss at the lowest supply and 100 C, where the gates are slowest. Fast
# is ff at -40 C and 1.95 V, the fastest view in the kit.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.45

# HOOKS
export PRE_DETAIL_PLACE_TCL  = $(DESIGN_DIR)/tie_padding.tcl
export PRE_CTS_TCL           = $(DESIGN_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(DESIGN_DIR)/tie_padding.tcl
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_report.tcl
