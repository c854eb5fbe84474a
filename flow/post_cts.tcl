# Read the SDC again with the tree built, so that repair works on propagated clocks.
set ::clock_tree_built 1
read_sdc $::env(ATRIL_TREG_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
