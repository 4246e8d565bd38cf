# Timing repair on the built tree

# Read the constraints again
# create_clock leaves the clock ideal, so it is propagated again.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
set_propagated_clock [all_clocks]

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
