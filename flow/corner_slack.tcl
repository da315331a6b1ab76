# Worst slack at each corner

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_file w]

foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $path_delay -scenes $corner \
      -group_path_count 1 -sort_by_slack]
    if { [llength $ends] == 0 } {
      close $report
      error "no $check path at the $corner corner"
    }
    # Take the slack from the path end, because a path's own slack can be stale until the
    # required times have been updated.
    set slack [sta::format_time [[lindex $ends 0] slack] 4]
    puts $report "$corner $check $slack"
  }
}

close $report
puts "Wrote $report_file"
