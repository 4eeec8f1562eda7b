foreach library $::env(REPORT_LIBS) {
  read_liberty $library
}
read_db $::env(REPORT_RESULTS)/6_final.odb
read_spef $::env(REPORT_RESULTS)/6_final.spef
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

proc worst_to { ports delay } {
  set paths [find_timing_paths -to $ports -path_delay $delay -group_path_count 1]
  if { [llength $paths] == 0 } {
    error "no $delay path to [get_full_name [lindex $ports 0]]"
  }
  return [get_property [lindex $paths 0] slack]
}

set word_ports [get_ports $::env(REPORT_WORD_PORTS)]
set report [open $::env(REPORT_FILE) w]
puts $report "corner = $::env(REPORT_CORNER)"
puts $report "setup_slack_ps = [format %.2f [worst_slack -max]]"
puts $report "hold_slack_ps = [format %.2f [worst_slack -min]]"
puts $report "d_setup_slack_ps = [format %.2f [worst_to $word_ports max]]"
puts $report "d_hold_slack_ps = [format %.2f [worst_to $word_ports min]]"
close $report

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_checks -to $word_ports -path_delay min -format full_clock_expanded
