# after the clock tree: time it with propagated clocks, repair setup and
# hold at both corners, legalise
set ::clock_tree_built 1
read_sdc $::env(JAMSA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
