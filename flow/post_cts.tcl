# ----------------------------------------------------------------------------
# post_cts.tcl    timing repair of ravask_cal after the clock tree
# ----------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(RAVASK_CAL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
