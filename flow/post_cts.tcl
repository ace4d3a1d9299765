# Port budgets follow the built tree, so the constraints are read again before
# the repair that the flow's own step was told to skip.
set ::clock_tree_built 1
source $::env(LOU_BIST_SDC)
repair_timing_helper
detailed_placement
