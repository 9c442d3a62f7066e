# one corner of the routed logic, with the project's SDC on the built tree
read_liberty $::env(BIOSLOPE_LIB)
read_db $::env(BIOSLOPE_ODB)
read_spef $::env(BIOSLOPE_SPEF)

set ::clock_tree_built 1
source $::env(BIOSLOPE_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1

report_parasitic_annotation -report_unannotated
check_setup -verbose

# worst paths for the reader
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators

puts "bioslope time_unit [sta::unit_scale time]"
puts "bioslope setup [worst_slack -max]"
puts "bioslope hold [worst_slack -min]"
puts "bioslope end"
