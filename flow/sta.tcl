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
report_parasitic_annotation -report_unannotated

# outputs that drive nothing (tie cells' spare output, the tree's dummy loads) have no wire to extract
puts "== floating"
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] ne "output"} continue
  set net [get_nets -quiet -of_objects $pin]
  if {$net ne "" && $net ne "NULL"} {
    if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} continue
    if {[llength [get_ports -quiet -of_objects $net -filter "direction == output"]]} continue
  }
  puts "no load: [get_full_name $pin]"
}
puts "== constraints"
check_setup -verbose
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== setup"
report_checks -path_delay max -group_path_count 20 -endpoint_path_count 1 -fields {slew cap} -digits 4
puts "== hold"
report_checks -path_delay min -group_path_count 20 -endpoint_path_count 1 -fields {slew cap} -digits 4
puts "== end"
