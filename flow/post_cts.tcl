# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1): the ports' budgets count from the
# registers' mean clock arrival, known only now, so the SDC is read again with the tree
# built, and timing is repaired at both corners against it.
set ::clock_tree_built 1
source $::env(DESLO_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
