# TIMING REPAIR AFTER THE TREE
# The SDC is read again with the tree built, so that repair sees propagated clocks.
set ::clock_tree_built 1
read_sdc $::env(ALMQUAD_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
