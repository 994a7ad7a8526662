# POST_FINAL_REPORT_TCL: the stock final report gives one worst slack over
# every corner; this adds each corner's, on the extracted parasitics that the
# report was made on. max counts setup and recovery checks, min hold and
# removal. scripts/flow.tcl reads these lines.
set report [open $::env(REPORTS_DIR)/6_finish.rpt a]
puts $report "\n=========================================================================="
puts $report "finish worst slack by corner"
puts $report "--------------------------------------------------------------------------"
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
    puts $report "corner $corner worst slack $side [sta::format_time $slack 4]"
  }
}
close $report
