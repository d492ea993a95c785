# ==============================================================================
# corner_report.tcl  Per-corner slack and unrouted nets of the counter
# ==============================================================================

set report_file [file join $::env(REPORTS_DIR) 6_flow_figures.rpt]
set stream [open $report_file w]
puts $stream [format "%-8s %-9s %s" corner check value]

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

# Setup and hold include the recovery and removal checks of the reset pins
foreach corner_name $::env(CORNERS) {
  set scene [sta::find_scene $corner_name]
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $side]
    puts $stream [format "%-8s %-9s %.4f" $corner_name $check [expr {$slack * 1e9}]]
  }
}

# ------------------------------------------------------------------------------
# Unrouted nets
# ------------------------------------------------------------------------------

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } { continue }
  if { [$net getSigType] ni {SIGNAL CLOCK} } { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins >= 2 && [$net getWire] eq "NULL" } { incr unrouted }
}
puts $stream [format "%-8s %-9s %d" all unrouted $unrouted]
close $stream

# Critical paths per corner, for reading only
set paths_file [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
file delete $paths_file
foreach corner_name $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -scenes $corner_name -fields {slew cap fanout} \
      -format full_clock_expanded -digits 3 >> $paths_file
  }
}
