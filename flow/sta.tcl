#------------------------------------------------------------------------------
# sta.tcl  routed santos_seq timed at one corner
#------------------------------------------------------------------------------

read_liberty $::env(FLOW_STA_LIB)
read_db      $::env(FLOW_STA_ODB)
read_sdc     $::env(FLOW_STA_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(FLOW_STA_SPEF)

# ---- worst slack ----
# A latch that borrows within its limit shows a slack of exactly 0 at D, and
# the borrowed time goes on into the paths from its Q, which are counted. So a
# met latch check is skipped, and one over its limit (negative) is counted.
proc worst_slack {delay} {
  set worst ""
  set ends 0
  foreach path_end [find_timing_paths -path_delay $delay -sort_by_slack \
                      -group_path_count 100000 -endpoint_path_count 1] {
    set slack [get_property $path_end slack]
    incr ends
    if {[$path_end is_latch_check] && $slack >= 0} { continue }
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  if {$worst eq ""} { error "no constrained $delay path" }
  return [list $worst $ends]
}

set report [open $::env(FLOW_STA_REPORT) w]
foreach {delay name} {max setup min hold} {
  lassign [worst_slack $delay] slack ends
  puts $report [format "%s_ends = %d" $name $ends]
  puts $report [format "%s_slack_ns = %.3f" $name $slack]
}
close $report

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -violators
