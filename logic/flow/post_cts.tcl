# ------------------------------------------------------------------
# post_cts.tcl   timing repair once the clock tree is built
# ------------------------------------------------------------------
# The flow's own repair after the tree is skipped. The constraints are read
# again with the tree built, so that this repair times the propagated clock.
set ::clock_tree_built 1
source $::env(GASTACK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
