# Violations left in the routed block
read_db $::env(ZCD_ODB)

drt::check_drc -output_file $::env(ZCD_DRC)
set category [[ord::get_db_block] findMarkerCategory DRC]
set shapes [expr {$category eq "NULL" ? "none" : [$category getMarkerCount]}]
set antennas [check_antennas -report_file $::env(ZCD_ANTENNA)]

puts "ZCD_DRC $shapes"
puts "ZCD_ANTENNA $antennas"
