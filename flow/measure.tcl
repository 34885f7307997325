set corner $::env(MEASURE_CORNER)
set folder $::env(MEASURE_DIR)

define_corners $corner
read_liberty -corner $corner $::env(MEASURE_LIB)
read_db $::env(MEASURE_DB)
read_sdc $::env(MEASURE_SDC)
set_propagated_clock [all_clocks]

# parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(MEASURE_RCX)
write_spef $folder/$corner.spef
read_spef $folder/$corner.spef

# slack
report_checks -path_delay max -scenes $corner -format full_clock > $folder/setup_$corner.rpt
report_checks -path_delay min -scenes $corner -format full_clock > $folder/hold_$corner.rpt

# electrical checks and antennas
# the violators are listed first, because max_fanout_violation_count crashes this OpenSTA until report_check_types has checked fanout
report_check_types -max_slew -max_capacitance -max_fanout -violators -scenes $corner > $folder/violators_$corner.rpt
set counts [open $folder/checks_$corner.rpt w]
puts $counts "slew_violations = [sta::max_slew_violation_count]"
puts $counts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts $counts "fanout_violations = [sta::max_fanout_violation_count]"
if {$::env(MEASURE_ANTENNAS)} {
    puts $counts "antenna_violations = [check_antennas]"
}
close $counts
