# One corner of the routed block, read the way signoff reads it
read_liberty $::env(ZCD_LIB)
read_db $::env(ZCD_ODB)
read_spef $::env(ZCD_SPEF)

set ::clock_tree_built 1
source $::env(ZCD_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# A load set by the SDC reaches the reduced nets only once the SPEF is read again.
read_spef $::env(ZCD_SPEF)

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
check_setup -verbose

puts "ZCD_SLACK max [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "ZCD_SLACK min [sta::time_sta_ui [sta::worst_slack_cmd min]]"
