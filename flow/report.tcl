# FLOW_CORNER and FLOW_LIB name the corner of this session. One corner a
# session, so that no clock latency mixes two corners.
set corner $::env(FLOW_CORNER)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIB)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(VOLRIN_SDC)

# CHECKS
check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# FIGURES
puts "setup_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd min] 3]"
puts "setup_endpoints_failing_${corner} = [sta::endpoint_violation_count max]"
puts "hold_endpoints_failing_${corner} = [sta::endpoint_violation_count min]"
if {$corner eq "slow"} {
    puts "derate_pct = [format %.1f [expr {100.0 * $derate}]]"
}
