# one corner of the routed logic, with the project's SDC on the built tree
read_liberty $::env(BIOSLOPE_LIB)
read_db $::env(BIOSLOPE_ODB)

# The kit's extraction rules are nominal only, so the corner's RC is the nominal extraction
# scaled as IHP's flow spreads it (max RC at the slow corner, min RC at the fast one).
set rc_factor $::env(BIOSLOPE_RC_FACTOR)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BIOSLOPE_RCX_RULES)
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
write_spef $::env(BIOSLOPE_SPEF)
read_spef $::env(BIOSLOPE_SPEF)
puts "bioslope rc_factor $rc_factor"

set ::clock_tree_built 1
source $::env(BIOSLOPE_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1

report_parasitic_annotation -report_unannotated

# The reader fails on any line between these markers that it doesn't know.
puts "bioslope checks begin"
check_setup -verbose
puts "bioslope checks end"
puts "bioslope violators begin"
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
puts "bioslope violators end"

# worst paths for the reader
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

puts "bioslope time_unit [sta::unit_scale time]"
puts "bioslope setup [worst_slack -max]"
puts "bioslope hold [worst_slack -min]"
puts "bioslope end"
