# One corner of the routed trim_sar, read by itself
set corner $::env(FLOW_CORNER)

foreach lib $::env(FLOW_LIBERTY) {
  read_liberty $lib
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# checks for the log
report_parasitic_annotation
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

set figures [open $::env(FLOW_FIGURES) w]

# OpenSTA gives an infinite slack when nothing is constrained, which must not pass.
foreach {check bound} {setup max hold min} {
  set slack [worst_slack -$bound]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no $check slack at the $corner corner ($slack)"
  }
  puts $figures [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
}

# layout checks, once, on the final database with its fillers
if { $corner == "slow" } {
  drt::check_drc -output_file $::env(FLOW_DRC_REPORT) -marker_name final
  set category [[ord::get_db_block] findMarkerCategory final]
  if { $category == "NULL" } {
    error "the route check left no markers category"
  }
  puts $figures "drc_violations = [$category getMarkerCount]"
  puts $figures "antenna_violations = [check_antennas -verbose]"
}

close $figures
