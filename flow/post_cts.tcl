# Timing repair after the clock tree

# Read the constraints again with the tree in place
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement

# Repair both corners and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
