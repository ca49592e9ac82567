# After the clock tree: the SDC again, now with the tree built (propagated clocks), then the
# stock timing repair at both corners and a detailed placement of what it changed.
set ::clock_tree_built 1
source $::env(MULVANE_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
