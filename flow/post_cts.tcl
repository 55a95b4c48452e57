# SDC_FILE is unset by this step, so the config passes the path as RX_SDC
set ::clock_tree_built 1
source $::env(RX_SDC)
repair_timing_helper
detailed_placement
