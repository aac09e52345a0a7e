# Worst slack at each corner

set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

foreach corner $::env(CORNERS) {
  puts $corner_report "Corner: $corner"
  foreach min_max {max min} {
    set slack [sta::worst_slack -corner $corner -$min_max]
    puts $corner_report [format "worst slack %s %.4f" $min_max $slack]
  }
}

close $corner_report
