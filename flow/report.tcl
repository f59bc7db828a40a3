# DESIGN
# One Liberty file at a time, as sign-off reads it, on the routed design and its extraction
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# TIMING
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
puts "setup_slack_ns [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# ELECTRICAL RULES AND CONSTRAINT CHECKS
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"
with_output_to_variable setup_warnings {
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
}
puts $setup_warnings
puts "setup_warnings [llength [regexp -all -inline -line {^Warning} $setup_warnings]]"

# ANTENNAS
puts "antenna_violations [check_antennas -report_file $::env(REPORT_DIR)/antennas.log]"
