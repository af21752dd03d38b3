set report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $report w]

proc note {report text} {
  set file [open $report a]
  puts $file $text
  close $file
}

foreach corner $::env(CORNERS) {
  note $report "corner $corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $report
  note $report "corner $corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $report
}
