# The tree is built: port budgets move to the registers' mean arrival, then timing is repaired.
set ::clock_tree_built 1
source $::env(TRIM_SDC)
repair_timing_helper
detailed_placement
