# After the clock tree: the SDC again with the tree marked built (its clocks propagated, so the
# ports' delays count from the tree), then the stock repair of setup and hold at both corners,
# and the placement legalised once more.
set ::clock_tree_built 1
read_sdc $::env(SKACQ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
