# Timing repair after the clock tree, run by the stock flow as POST_CTS_TCL
#
# The flow's own repair in cts.tcl is skipped (SKIP_CTS_REPAIR_TIMING), because it runs
# before the constraints see the built tree. SDC_FILE is unset at this step, so the flow
# script passes the constraints as PHACAL_SDC.
set ::clock_tree_built 1
source $::env(PHACAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
