# ------------------------------------------------------------------------------
# post_cts.tcl    Port budgets on the built tree, then timing repair
# ------------------------------------------------------------------------------

# The flow has unset SDC_FILE by now, so the path comes under its own name.
set ::clock_tree_built 1
read_sdc $::env(DECIMATOR_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
