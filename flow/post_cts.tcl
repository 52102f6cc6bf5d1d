# Timing repair after the clock tree

# Read the SDC again so that port budgets count from the built tree
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC_FILE)

# Repair setup and hold at both corners, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
