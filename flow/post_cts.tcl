# Repair after the clock tree

# read the port budgets again against the built tree
set ::clock_tree_built 1
source $::env(OVECIM_SDC)
estimate_parasitics -placement

# repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
