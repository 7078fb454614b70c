read_db $::env(RESULTS_DIR)/6_final.odb
foreach lib $::env(SLOW_LIB_FILES) {
    read_liberty $lib
}

set sdc [read [open $::env(SDC_FILE)]]
if {![regsub -line {^set clk_period .*$} $sdc "set clk_period $::env(CLOCK_PERIOD_NS)" sdc]} {
    error "no clk_period line in $::env(SDC_FILE)"
}
eval $sdc

# DERATES
# Cell delays and checks take the measured ratio. Wire delays are not scaled, and the port
# budgets keep their share of the period.
set ratio $::env(DELAY_RATIO)
set late [expr {(1.0 + $derate_pct / 100.0) * $ratio}]
set early [expr {(1.0 - $derate_pct / 100.0) * $ratio}]
set_timing_derate -cell_delay -late $late
set_timing_derate -cell_delay -early $early
set_timing_derate -cell_check -late $late
set_timing_derate -cell_check -early $early

set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "figure setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
report_checks -path_delay max -digits 3
report_checks -path_delay max -digits 3 -from [all_registers -clock_pins] -to [all_registers -data_pins]
