# The stock step's SDC_FILE is unset here, so the path comes as SAR_SDC_FILE
set ::clock_tree_built 1
source $::env(SAR_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
