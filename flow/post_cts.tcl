# Timing repair after the clock tree

# reread the constraints with the tree's propagated clocks
set ::clock_tree_built 1
source $::env(HASP_CTRL_SDC)
estimate_parasitics -placement

# repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
