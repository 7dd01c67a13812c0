# Timing repair after the clock tree
# SDC_FILE is unset by this stage, so the SDC comes under a name of its own. Sourced with
# the tree built, its port budgets count from the clock's mean arrival at the registers.
set ::clock_tree_built 1
source $::env(SAWREX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
