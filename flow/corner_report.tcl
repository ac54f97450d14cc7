# After the flow's final report (POST_FINAL_REPORT_TCL), with the routed design's extracted
# parasitics loaded: the worst setup (max) and hold (min) path of every path group at each
# corner, in OpenSTA's path format, into REPORTS_DIR/6_corner_checks.rpt. flow/run_flow.py reads
# the slack lines of each corner's sections.
set rpt $::env(REPORTS_DIR)/6_corner_checks.rpt
set f [open $rpt w]
close $f
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set f [open $rpt a]
    puts $f "=== corner $corner path_delay $delay ==="
    close $f
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $rpt
  }
}
set f [open $rpt a]
puts $f "=== end ==="
close $f
