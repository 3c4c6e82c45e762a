set path $::env(REPORTS_DIR)/6_slack.rpt
set report [open $path w]

foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    puts $report [format "%s %s %.4f" $corner $check [sta::worst_slack -$min_max -corner $corner]]
  }
}

close $report
