# Timing of the routed sequencer at one Liberty corner (CORNER, LIBERTY, RESULTS, SDC, REPORT)
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -digits 3 -format full_clock_expanded > $::env(REPORT).paths
report_checks -path_delay min -digits 3 -format full_clock_expanded >> $::env(REPORT).paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(REPORT).paths

# Endpoints with no constraint would hide a path from both slacks. The
# registers' RESET_B pins are tied high and have none of their own.
set unconstrained 0
set endpoints [all_outputs]
foreach pin [all_registers -data_pins] {
  if { [get_property $pin lib_pin_name] == "D" } {
    lappend endpoints $pin
  }
}
foreach endpoint $endpoints {
  foreach check {slack_max slack_min} {
    set slack [get_property $endpoint $check]
    if { ![string is double -strict $slack] || abs($slack) > 1e20 } {
      incr unconstrained
    }
  }
}

set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "setup_slack_ns [format %.3f [sta::worst_slack -max]]"
puts $report "hold_slack_ns [format %.3f [sta::worst_slack -min]]"
puts $report "unconstrained_endpoints $unconstrained"
close $report
