# Port delays follow the register nearest the tree's mean arrival, so the SDC is
# read again once the tree exists, and timing is repaired against it.
set ::clock_tree_built 1
read_sdc $::env(RENTRACK_CONSTRAINTS)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
