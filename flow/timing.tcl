# one corner at a time on the routed block, with the project's own constraints
read_liberty $::env(SOURDINE_LIBERTY)
read_db $::env(SOURDINE_ODB)
read_sdc $::env(SOURDINE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SOURDINE_SPEF)

puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

# a driver whose pin has no net (a clock tree's dummy load) needs no parasitics
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set missing 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name == "" || [string match "Found *" $name] } {
    continue
  }
  set pin [get_pins -quiet $name]
  if { $pin == "" || [$pin net] != "NULL" } {
    puts "unannotated driver $name"
    incr missing
  }
}
puts "unannotated nets $missing"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_check_types -max_delay -min_delay -recovery -removal -digits 4

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
