# routed design at one Liberty corner, as flow/run.py reads it
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# hold against the earliest select, the data check of the SDC
report_checks -path_delay max -to [get_ports hold] -endpoint_path_count 1 -digits 4

# connectivity: a signal net with two or more pins and no wire is unrouted
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
    puts "unrouted net [$net getName]"
  }
}
puts "unrouted_nets = $unrouted"

puts "antenna_nets = [check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)]"
