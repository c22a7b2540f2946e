# Per-corner slack of the trim decoder, run by the stock flow after its final report
# (POST_FINAL_REPORT_TCL, set by flow/gotref_trim_flow.sh): the routed design with its
# extracted parasitics and the flow's own SDC are loaded.
#
# Writes $REPORTS_DIR/6_corner_slack.rpt, one line per timed endpoint, corner and check:
#   slack CORNER setup|hold ENDPOINT NS
# then the paths behind the worst of each, as report_checks prints them. Every tap output
# must appear once per corner and check: an endpoint with no line was not timed.

set rpt $::env(REPORTS_DIR)/6_corner_slack.rpt
set fh [open $rpt w]
puts $fh "# worst slack of every timed endpoint, per Liberty corner and check (ns)"
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -corner $corner \
                -group_path_count 1000 -endpoint_path_count 1 -unique_paths_to_endpoint]
    foreach pe $ends {
      set pin [get_full_name [$pe pin]]
      puts $fh [format "slack %s %s %s %s" $corner $check $pin \
                  [sta::format_time [$pe slack] 4]]
    }
  }
}
close $fh

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set fh [open $rpt a]
    puts $fh "\n# corner $corner, path_delay $delay"
    close $fh
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap} -digits 4 >> $rpt
  }
}
