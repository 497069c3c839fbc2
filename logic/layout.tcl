read_db $::env(FINAL_ODB)

set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getType] == "CORE" } {
    incr cells
  }
}
set die [$block getDieArea]

set report [open $::env(LAYOUT_REPORT) w]
puts $report "cells $cells"
puts $report "die_um [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
puts $report "antenna_nets [check_antennas -report_file $::env(ANTENNA_REPORT)]"
close $report
