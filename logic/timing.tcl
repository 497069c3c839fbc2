foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}
read_db $::env(FINAL_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(FINAL_SPEF)

set report [open $::env(TIMING_REPORT) w]
puts $report "corner $::env(CORNER_NAME)"
set outputs {}
foreach port [all_outputs] {
  lappend outputs [get_full_name $port]
}
puts $report "outputs [lsort $outputs]"
close $report

report_parasitic_annotation >> $::env(TIMING_REPORT)
report_checks -path_delay min_max -format end -digits 4 -group_path_count 1000 \
  -endpoint_path_count 1 -unique_paths_to_endpoint >> $::env(TIMING_REPORT)
