read_db $::env(FLOW_ODB)
puts "== antenna"
check_antennas -verbose
puts "== end"
