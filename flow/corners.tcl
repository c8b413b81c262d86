# ============================================================================
# corners.tcl : worst slack of each corner after extraction
# ============================================================================
set corner_report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set stream [open $corner_report w]
puts $stream "corner  check  worst_slack_ns"

foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts $stream [format "%-6s  %-5s  %.4f" $corner $check [expr {$slack * 1e9}]]
  }
}

close $stream
puts "Worst slack of each corner written to $corner_report"
