# fr_control repair after the clock tree

# Read the constraints again on the built tree
set ::clock_tree_built 1
source $::env(FR_SDC)
set_propagated_clock [all_clocks]

# Repair and legalise
repair_timing_helper
detailed_placement
