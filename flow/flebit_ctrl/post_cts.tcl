# ==============================================================================
# post_cts.tcl  Timing repair against the built clock tree
# ==============================================================================

# The stock CTS repair runs with the ideal-clock SDC, so it is skipped and
# done here once the port budgets are taken against the built tree.
set ::clock_tree_built 1
read_sdc $::env(FLEBIT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
