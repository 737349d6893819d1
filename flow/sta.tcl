# =============================================================================
# sta.tcl  Sign-off timing of the routed sequencer, one corner
# =============================================================================

foreach name {STA_LIBERTY STA_RESULTS STA_SDC} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
set results $::env(STA_RESULTS)

# Design and parasitics
read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Constraints, with budgets from the built tree
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# A load set in the SDC is timed only once the SPEF is read again
read_spef $results/6_final.spef

# Reports
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
