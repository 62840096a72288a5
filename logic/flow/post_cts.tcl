# ----------------------------------------------------------------------------
# post_cts.tcl   port budgets and timing repair after the tree
# ----------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(CTRL_SDC)
# The SDC's loads are timed only with parasitics estimated after them.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
