# ============================================================================
# timing.tcl   slack of the routed logic at one corner
# ============================================================================
# One corner's Liberty at a time, so a generated clock's latency is never
# taken from the other corner.
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(ROUTED_ODB)

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(ROUTED_SPEF)
set_propagated_clock [all_clocks]

# Derate and checks as judged
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
set sta_recovery_removal_checks_enabled 1

# Constraints
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $::env(TIMING_REPORT)
report_parasitic_annotation -report_unannotated >> $::env(TIMING_REPORT)
