# Port budgets count the tree's latency, so timing is repaired once the tree is built.
set ::clock_tree_built 1
source $::env(ROAMAC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
