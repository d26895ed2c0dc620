# One corner a session, because a session that holds both corners gives the divided clock the slow corner's
# latency up to the divider at the fast corner too, and mixes slow data with a fast strobe.
foreach name {PEARC_LIB PEARC_ODB PEARC_SPEF PEARC_SDC PEARC_CORNER PEARC_REPORT} {
  if { ![info exists ::env($name)] } {
    puts stderr "corner_slack: $name is not set"
    exit 1
  }
}

read_liberty $::env(PEARC_LIB)
read_db $::env(PEARC_ODB)
read_spef $::env(PEARC_SPEF)
read_sdc $::env(PEARC_SDC)
set_propagated_clock [all_clocks]

# registers that no clock reaches, whose paths the slacks below would leave out
set clocked {}
foreach clock [all_clocks] {
  foreach register [all_registers -clock $clock] {
    lappend clocked [get_full_name $register]
  }
}
set unclocked [expr { [llength [all_registers]] - [llength [lsort -unique $clocked]] }]

set report [open $::env(PEARC_REPORT) w]
puts $report "corner $::env(PEARC_CORNER)"
puts $report "unclocked_registers $unclocked"
puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $report "setup_endpoints_failing [sta::endpoint_violation_count max]"
puts $report "hold_endpoints_failing [sta::endpoint_violation_count min]"
close $report

report_checks -path_delay max -format full_clock_expanded -digits 3 >> $::env(PEARC_REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $::env(PEARC_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(PEARC_REPORT)
