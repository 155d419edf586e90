# Runs at the end of the flow's final report (POST_FINAL_REPORT_TCL), after the extracted parasitics are read:
# the encoder's figures at each Liberty corner, one "name = number" a line (fosca_figures.rpt), and the worst
# paths behind them (fosca_paths.rpt), in the reports folder.
set out [open $::env(REPORTS_DIR)/fosca_figures.rpt w]
set paths_rpt $::env(REPORTS_DIR)/fosca_paths.rpt
file delete $paths_rpt
foreach corner $::env(CORNERS) {
  foreach {delay name} {max setup min hold} {
    # One worst path a group (the clock's, and the asynchronous reset's recovery or removal): the least slack.
    set worst ""
    foreach path [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 -sort_by_slack] {
      set slack [get_property $path slack]
      if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} { error "no $name path at corner $corner" }
    puts $out "${name}_slack_ns_$corner = [format %.4f $worst]"
    report_checks -path_delay $delay -corner $corner -group_path_count 1 -format full_clock_expanded \
      >> $paths_rpt
  }
  # Total power (internal, switching, leakage) with OpenSTA's default activity, in watts.
  puts $out "power_w_$corner = [lindex [sta::design_power [sta::find_scene $corner]] 3]"
}
close $out
