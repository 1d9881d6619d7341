# constraints again with the tree built, then repair
source $::env(KALVEX_FLOW_DIR)/repair_bound.tcl
set ::clock_tree_built 1
read_sdc $::env(KALVEX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
