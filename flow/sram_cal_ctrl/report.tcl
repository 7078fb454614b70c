set corner $::env(REPORT_CORNER)

# One corner a run, with its own Liberty alone, so that clock latencies do not mix corners.
read_db $::env(RESULTS_DIR)/6_final.odb
foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $lib
}
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACK
puts "figure setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "figure hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# ELECTRICAL CHECKS
# The fanout count crashes unless the fanout slack is taken first.
sta::max_slew_check_slack
sta::max_capacitance_check_slack
sta::max_fanout_check_slack
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"

# ANTENNAS
puts "figure antenna_nets [check_antennas]"

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
