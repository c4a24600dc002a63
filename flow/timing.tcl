# one Liberty a session, so that no clock latency mixes the corners
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_DB)
read_sdc $::env(TIMING_SDC)

# routed parasitics from the kit's one RC rule set, used at both corners
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# the constraints as applied, derate included
write_sdc $::env(TIMING_SDC_OUT)

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
check_setup -verbose

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "design rule checks"
report_check_types -max_slew -max_capacitance -max_fanout -min_slew -min_capacitance \
  -min_pulse_width -min_period -violators -verbose
puts "end of design rule checks"

report_design_area
report_cell_usage
