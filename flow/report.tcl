# KEET corner slack report

# Write the worst setup and hold slack of each corner
set report_file $::env(REPORTS_DIR)/6_keet_slack.rpt
set channel [open $report_file w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $min_max]
    puts $channel [format "%s_slack_ns %s %.4f" $check $corner $slack]
  }
}
close $channel
puts "KEET slack report: $report_file"

# Write the worst paths of each corner beside it
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_keet_setup_$corner.rpt
  report_checks -corner $corner -path_delay min -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_keet_hold_$corner.rpt
}
