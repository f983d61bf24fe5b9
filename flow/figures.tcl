# ------------------------------------------------------------------------------
# figures.tcl  Unrouted nets and corner slacks after the final report
# ------------------------------------------------------------------------------
# Sourced by the flow once the routed design is extracted and timed. Writes
# 6_figures.rpt beside the flow's own reports.

# ---- Unrouted signal nets ------------------------------------------------------
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set terminals [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $terminals >= 2 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}

# ---- Report --------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_figures.rpt w]
puts $report "unrouted_nets $unrouted"
foreach corner $::env(CORNERS) {
  puts $report [format "setup_slack_%s_ns %.4f" $corner [expr { [sta::worst_slack_scene $corner max] * 1e9 }]]
  puts $report [format "hold_slack_%s_ns %.4f" $corner [expr { [sta::worst_slack_scene $corner min] * 1e9 }]]
}
close $report
