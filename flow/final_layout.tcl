# Final layout checks

# Check the routed layout with its fill cells
# This runs ahead of the final report, because the report's parasitic
# extraction rewrites the wires and check_drc then finds false shorts.
set report_file $::env(REPORTS_DIR)/6_final_layout.rpt
drt::check_drc -output_file $::env(REPORTS_DIR)/6_final_drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category eq "NULL" } {
  error "check_drc left no DRC marker category"
}
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_final_antennas.log]

set out [open $report_file w]
puts $out "final_drc_violations [$category getMarkerCount]"
puts $out "final_antenna_nets $antenna_nets"
close $out
puts "Wrote $report_file"
