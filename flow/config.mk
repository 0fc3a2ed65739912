# ==============================================================================
# config.mk -- scivane_ctrl through the stock OpenROAD flow on sky130hd
# ==============================================================================
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; SCIVANE_ROOT is the
# project's root (flow/run.sh sets it).

export DESIGN_NAME     = scivane_ctrl
export DESIGN_NICKNAME = scivane_ctrl
export PLATFORM        = sky130hd

# SystemVerilog through the slang front end built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(SCIVANE_ROOT)/rtl/*.sv))
export SDC_FILE           = $(SCIVANE_ROOT)/flow/scivane_ctrl.sdc

# The flow repairs at the slow and the fast corner. The kit's Liberty has no
# 1.71 V or 125 C view: the slow corner is ss at 1.60 V and 100 C, below the
# specification's lowest supply, and the fast one ff at 1.95 V and -40 C,
# above its highest.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the clock tree, with the SDC read again (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SCIVANE_ROOT)/flow/post_cts.tcl
export SCIVANE_SDC            = $(SDC_FILE)

# a small block: about 1,000 cells (an estimate, before the first run)
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# each corner's worst setup and hold slack, written by the flow's final session
export POST_FINAL_REPORT_TCL = $(SCIVANE_ROOT)/flow/corners.tcl
