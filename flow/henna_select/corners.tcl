# ============================================================================
# corners.tcl   worst slack and endpoints at each corner
# ============================================================================

# The committed SDC is read again so that the report holds its derates and
# loads, and the SPEF after it, because a load set after the parasitics is
# timed wrongly until they are read again.
set ::clock_tree_built 1
source $::env(HENNA_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------
# find_timing_paths gives one path per group, the asynchronous group first,
# so the paths are sorted by slack to put the worst one at the top.
proc write_paths { report corner min_max check } {
  set paths [find_timing_paths -scenes $corner -path_delay $min_max \
               -group_path_count 1 -sort_by_slack]
  foreach path $paths {
    set slack    [sta::time_sta_ui [$path slack]]
    set endpoint [get_full_name [get_property $path endpoint]]
    puts $report [format "%-20s %.4f %s" ${check}_path $slack $endpoint]
  }
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner               $corner"
  puts $report [format "setup_worst_slack_ns %.4f" [worst_slack -scene $corner -max]]
  write_paths $report $corner max setup
  puts $report [format "hold_worst_slack_ns  %.4f" [worst_slack -scene $corner -min]]
  write_paths $report $corner min hold
}
close $report
