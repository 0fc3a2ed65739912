# ==============================================================================
# post_cts.tcl -- timing repair after the clock tree (POST_CTS_TCL)
# ==============================================================================
# The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING), so
# the SDC is read again with the tree built and the flow's repair then runs.
# SDC_FILE is unset by then: config.mk passes it as SCIVANE_SDC.

set ::clock_tree_built 1
read_sdc $::env(SCIVANE_SDC)
repair_timing_helper
detailed_placement
