# Worst setup and hold slack of the routed, extracted design at each corner, for the flow bench
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set paths_report $::env(REPORTS_DIR)/6_corner_paths.rpt
set out [open $slack_report w]
foreach corner $::env(CORNERS) {
  puts $out "corner $corner"
  puts $out "worst slack max [format %.4f [sta::worst_slack -max -scene $corner]]"
  puts $out "worst slack min [format %.4f [sta::worst_slack -min -scene $corner]]"
}
close $out

# Worst paths of each corner, for reading
set out [open $paths_report w]
close $out
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -group_path_count 2 -format full_clock_expanded >> $paths_report
  report_checks -scenes $corner -path_delay min -group_path_count 2 -format full_clock_expanded >> $paths_report
}
