# worst slack of every path group at each corner on its own, for the flow bench

set path $::env(REPORTS_DIR)/6_corners.rpt
close [open $path w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $path a]
    puts $stream "\ncorner $corner $check"
    close $stream
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $path
  }
}
