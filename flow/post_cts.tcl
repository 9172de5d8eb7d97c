# NERCA controller repair after the clock tree

# Read the constraints again with the tree built
# SDC_FILE is unset in this stage, so the path comes under the flow's own name.
set ::clock_tree_built 1
source $::env(NERCA_SDC_FILE)

# Repair at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
