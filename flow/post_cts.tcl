# ============================================================================
# post_cts.tcl   port budgets on the built tree, then timing repair
# ============================================================================
# Delay cells marked again
source [file join [file dirname $::env(FLOW_SDC)] keep.tcl]

# SDC_FILE is unset by this step, so the constraints come in as FLOW_SDC.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
