# Timing repair once the clock tree is built, with the port budgets counted from the tree
# (mallard_logic.sdc). SDC_FILE is no longer set at this stage, so the path comes in as MALLARD_SDC.
set ::clock_tree_built 1
read_sdc $::env(MALLARD_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
