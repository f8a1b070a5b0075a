# Timing repair after the clock tree, with port budgets taken from the built tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(LULVGA_SDC)

# A load set after the parasitics is timed wrongly until they are estimated again.
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
