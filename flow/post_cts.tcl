# Port budgets against the built tree, then the repair that CTS skipped
set ::clock_tree_built 1
source $::env(MARCH_SDC_FILE)

repair_timing_helper
detailed_placement
