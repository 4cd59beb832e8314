# after the tree: port budgets against the built tree, then the repair the stage skipped
# SDC_FILE is unset in this stage; ADPLL_SDC names the same file
set ::clock_tree_built 1
source $::env(ADPLL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
