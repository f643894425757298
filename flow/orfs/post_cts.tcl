# ----------------------------------------------------------------------------
# post_cts.tcl : port budgets against the built tree, then repair
# ----------------------------------------------------------------------------

# Read the SDC again so that the port delays take a reference pin at the
# registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(CONTROL_SDC)

# Repair and legalize
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
