# Repair after the clock tree, with propagated clocks

set ::clock_tree_built 1
source $::env(ZH_SDC_FILE)
repair_timing_helper
detailed_placement
