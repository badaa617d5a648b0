set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)
repair_timing_helper
detailed_placement
