# Worst slack of each path group at each corner. The stock final report gives only the worst over
# both corners, so this one is written beside it for flow/run.py.
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "\n[string repeat = 74]\nfinish $corner $check\n[string repeat - 74]"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
  }
}
