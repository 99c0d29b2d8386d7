# ------------------------------------------------------------------------------
# post_cts.tcl  timing repair against the built clock tree
# ------------------------------------------------------------------------------
# The flow has unset SDC_FILE by this step, so the constraints come in under
# TPORT_SDC, read again now that the clocks propagate.
set ::clock_tree_built 1
source $::env(TPORT_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
