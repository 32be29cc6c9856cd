# KRIAS slack by corner

# write the worst setup and hold path of each corner
# The finishing report gives only the worst over both corners, and the bench
# must see each corner on its own.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "Corner: $corner"
  foreach {check delay} {setup max hold min} {
    set path_end [lindex [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack] 0]
    if { $path_end == "" } {
      puts $report "worst $check slack none"
      continue
    }
    set slack [sta::format_time [$path_end slack] 4]
    puts $report "worst $check slack $slack ns at [get_full_name [$path_end pin]]"
  }
}
close $report
