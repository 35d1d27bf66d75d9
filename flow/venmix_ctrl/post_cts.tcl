# The SDC is read again once the tree is built, so that repair sees propagated clocks.
set ::clock_tree_built 1
source $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
