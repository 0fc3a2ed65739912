# ==============================================================================
# corners.tcl -- worst slack at each corner, in the flow's final session
# ==============================================================================
# POST_FINAL_REPORT_TCL: the flow's last session has the routed design, its
# extracted parasitics and both corners loaded. report_worst_slack gives only
# the worst over the corners; this writes each corner's worst setup (max)
# and hold (min) slack over every path group, recovery and removal included,
# to 6_corners.rpt. A corner with no path writes a line the bench refuses.

set path [file join $::env(REPORTS_DIR) 6_corners.rpt]
set handle [open $path w]
foreach corner $::env(CORNERS) {
  puts $handle "corner $corner"
  foreach delay {max min} {
    set ends [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 -sort_by_slack]
    if {[llength $ends] == 0} {
      puts $handle "no $delay path at $corner"
    } else {
      puts $handle "worst slack $delay [format %.4f [get_property [lindex $ends 0] slack]]"
    }
  }
}
close $handle
