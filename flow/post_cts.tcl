# =============================================================================
# post_cts.tcl  Timing repair against the built clock tree
# =============================================================================

# The SDC is read again so that the port budgets count from the tree's mean
# arrival, and the stock repair after the tree is skipped for this one.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
