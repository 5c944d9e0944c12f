# ============================================================================
# corners.tcl   worst slack and endpoints at each corner
# ============================================================================

# The committed SDC is read again so that the report holds its derates and
# loads, and the SPEF after it, because a load set after the parasitics is
# timed wrongly until they are read again.
set ::clock_tree_built 1
source $::env(HENNA_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

proc worst_endpoint { corner min_max } {
  set paths [find_timing_paths -corner $corner -path_delay $min_max -group_path_count 1]
  if { [llength $paths] == 0 } {
    return "none"
  }
  return [get_full_name [get_property [lindex $paths 0] endpoint]]
}

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner          $corner"
  puts $report [format "setup_slack_ns  %.4f" [worst_slack -corner $corner -max]]
  puts $report "setup_endpoint  [worst_endpoint $corner max]"
  puts $report [format "hold_slack_ns   %.4f" [worst_slack -corner $corner -min]]
  puts $report "hold_endpoint   [worst_endpoint $corner min]"
}
close $report
