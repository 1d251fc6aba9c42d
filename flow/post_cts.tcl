# SDC_FILE is unset in this stage, so the constraints come in by a name of our own.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
