# Slack and P timing at each corner alone

# Return the least slack at one corner in any group, and its path's arrival, in seconds
# Path objects last only until the next search, so the figures are read here.
proc worst_path { corner delay args } {
  set worst ""
  foreach path [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1 {*}$args] {
    if { $worst == "" || [$path slack] < [lindex $worst 0] } {
      set worst [list [$path slack] [$path data_arrival_time]]
    }
  }
  if { $worst == "" } {
    error "no $delay path at corner $corner"
  }
  return $worst
}

proc nanoseconds { seconds } {
  return [format "%.4f" [expr {$seconds * 1e9}]]
}

proc corner_report { file_name } {
  set report [open $file_name w]
  foreach corner $::env(CORNERS) {
    # Worst setup and hold over every path
    puts $report "$corner setup_slack_ns [nanoseconds [lindex [worst_path $corner max] 0]]"
    puts $report "$corner hold_slack_ns [nanoseconds [lindex [worst_path $corner min] 0]]"

    # Modulus outputs against the divider's window
    set late [worst_path $corner max -to [get_ports {p[*]}]]
    set early [worst_path $corner min -to [get_ports {p[*]}]]
    puts $report "$corner p_setup_slack_ns [nanoseconds [lindex $late 0]]"
    puts $report "$corner p_hold_slack_ns [nanoseconds [lindex $early 0]]"
    puts $report "$corner p_arrival_max_ns [nanoseconds [lindex $late 1]]"
    puts $report "$corner p_arrival_min_ns [nanoseconds [lindex $early 1]]"
  }
  close $report
}

if { [info exists ::env(REPORTS_DIR)] } {
  corner_report $::env(REPORTS_DIR)/6_corners.rpt
}
