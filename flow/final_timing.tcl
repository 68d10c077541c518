# Final corner slacks

set report_file $::env(REPORTS_DIR)/6_final_timing.rpt
set out [open $report_file w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [expr { [sta::worst_slack_scene $scene max] * 1e9 }]
  set hold [expr { [sta::worst_slack_scene $scene min] * 1e9 }]
  puts $out [format "setup_slack_%s_ns %.4f" $corner $setup]
  puts $out [format "hold_slack_%s_ns %.4f" $corner $hold]
}
close $out
puts "Wrote $report_file"
