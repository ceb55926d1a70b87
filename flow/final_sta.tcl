# One corner of the routed block, read the way signoff reads it
read_liberty $::env(ZCD_LIB)
read_db $::env(ZCD_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(ZCD_RCX)
write_spef $::env(ZCD_SPEF)
read_spef $::env(ZCD_SPEF)

# CONSTRAINTS
set ::clock_tree_built 1
source $::env(ZCD_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# A load set by the SDC reaches the reduced nets only once the SPEF is read again.
read_spef $::env(ZCD_SPEF)

# REPORTS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay max -to $pump_outputs -format full_clock_expanded -fields {slew cap fanout} -digits 3
check_setup -verbose > $::env(ZCD_SETUP_CHECK)

# PUMP OUTPUT DELAY
# The latest arrival at UP, DN, SHORT and any other pump output, from the CLK pin's edge at time 0.
set delay ""
foreach port $pump_outputs {
  set ends [find_timing_paths -to $port -path_delay max]
  if {![llength $ends]} { error "no timed path to [get_property $port name]" }
  foreach end $ends {
    set arrival [sta::time_sta_ui [$end data_arrival_time]]
    if {$delay eq "" || $arrival > $delay} { set delay $arrival }
  }
}

puts "ZCD_SLACK max [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "ZCD_SLACK min [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts "ZCD_OUTPUT_DELAY $delay"
