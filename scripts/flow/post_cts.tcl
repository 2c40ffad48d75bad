# REPAIR AGAINST THE BUILT TREE
# SDC_FILE is unset in this stage, so the path comes in OVARS_SDC_FILE.
set ::clock_tree_built 1
source $::env(OVARS_SDC_FILE)
repair_timing_helper

detailed_placement
check_placement -verbose
