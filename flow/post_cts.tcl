# timing repair against the built tree

# The input and output delays count from the tree's mean arrival, which exists only now.
set ::clock_tree_built 1
source $::env(SELFTEST_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
