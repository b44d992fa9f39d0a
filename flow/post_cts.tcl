# Timing repair on the built tree with the SDC read again
set ::clock_tree_built 1
source $::env(TYRVIK_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
