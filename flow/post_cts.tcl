# Timing repair against the built tree
# The flow unsets SDC_FILE before this step, so the config passes the path as TOMTRIP_SDC.
set ::clock_tree_built 1
source $::env(TOMTRIP_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
