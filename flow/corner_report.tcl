# Worst slack at each Liberty corner, and the constraints as OpenSTA holds
# them, derates included, after extraction of the routed design
set report_file [file join $::env(REPORTS_DIR) 6_corners.rpt]
set channel [open $report_file w]
foreach corner $::env(CORNERS) {
  puts $channel [format "corner %s setup worst slack %.4f" $corner [worst_slack -corner $corner -max]]
  puts $channel [format "corner %s hold worst slack %.4f" $corner [worst_slack -corner $corner -min]]
}
close $channel

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
    > [file join $::env(REPORTS_DIR) 6_paths_$corner.rpt]
}
write_sdc -no_timestamp [file join $::env(REPORTS_DIR) 6_constraints.sdc]
