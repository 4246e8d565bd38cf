# Antenna check of the routed controller

read_db $::env(FLOW_RESULTS)/6_final.odb
puts "antenna_nets = [check_antennas -verbose]"
