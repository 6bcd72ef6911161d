# one corner a session, as sign-off times it
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# the corner's own extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# budgets at the mean arrival of the built tree
set ::clock_tree_built 1
source $::env(FLOW_SDC)

puts "== annotation"
report_parasitic_annotation
puts "== constraints"
check_setup -verbose
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== setup"
report_checks -path_delay max -group_path_count 20 -endpoint_path_count 1 -fields {slew cap} -digits 4
puts "== hold"
report_checks -path_delay min -group_path_count 20 -endpoint_path_count 1 -fields {slew cap} -digits 4
puts "== end"
