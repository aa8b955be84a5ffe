# ---------------------------------------------------------------------------------------------
# post_cts.tcl: port budgets from the built tree, then repair
# ---------------------------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(JOLT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
