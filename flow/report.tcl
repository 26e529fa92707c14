# RESULTS_DIR holds the finished run, CORNER_LIB the one corner's Liberty
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# electrical limits
# The violator list comes first: the fanout count alone crashes this OpenSTA.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

# antennas
check_antennas

# logic cells, without fill, taps and diodes
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set unit [$block getDbUnitsPerMicron]
puts "logic cells $cells"
puts [format "logic cell area %.1f" [expr {$area / $unit / $unit}]]

# worst paths, for the log
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
