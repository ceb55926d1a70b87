# SDC_FILE is gone by this stage, hence ZCD_SDC.
set ::clock_tree_built 1
source $::env(ZCD_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
