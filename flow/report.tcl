# openroad -exit flow/report.tcl, with RESULTS, SDC, CORNER and LIBERTY set
# One corner a session, because several corners in one session mix their clock latencies.

set results $::env(RESULTS)
set corner $::env(CORNER)

read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# timing
check_setup -verbose > $results/check_setup_$corner.rpt
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "result setup_slack_ns %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "result hold_slack_ns %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
puts "result max_slew_violations [sta::max_slew_violation_count]"
puts "result max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "result max_fanout_violations [sta::max_fanout_violation_count]"

# antennas
puts "result antenna_violations [check_antennas -report_file $results/antenna_$corner.rpt]"

# size
set block [ord::get_db_block]
set micron [$block getDefUnits]
foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
  puts [format "result %s_um %.2f %.2f" $name \
    [expr {double([$box dx]) / $micron}] [expr {double([$box dy]) / $micron}]]
}
set cells 0
set fillers 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] isFiller]} { incr fillers } else { incr cells }
}
puts "result cells $cells"
puts "result fillers $fillers"
