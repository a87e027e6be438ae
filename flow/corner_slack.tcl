# Worst slack by corner and clock

set slack_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach clock [all_clocks] {
    foreach {check path_delay} {setup max hold min} {
      # Take the worst end over the path groups the clock captures in
      # (asynchronous holds its recovery and removal checks).
      set worst ""
      foreach path_end [find_timing_paths -path_delay $path_delay -corner $corner -to $clock] {
        set slack [sta::time_sta_ui [$path_end slack]]
        if { $worst eq "" || $slack < $worst } {
          set worst $slack
        }
      }
      if { $worst eq "" } {
        set worst none
      } else {
        set worst [format %.6f $worst]
      }
      puts $slack_report "$corner [get_name $clock] $check $worst"
    }
  }
}
close $slack_report
