set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set stream [open $report w]
puts $stream "time unit [sta::unit_scale_abbrev_suffix time]"
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup -max hold -min} {
    puts $stream "$corner $check [sta::worst_slack -corner $corner $delay]"
  }
}
close $stream
