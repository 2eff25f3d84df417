# timing repair on the built tree
set ::clock_tree_built 1
source $::env(LONSAC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
