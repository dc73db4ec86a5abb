# One corner's paths and the design's size, from the routed layout
# run.py sets TIMING_LIBERTY, TIMING_ODB, TIMING_SPEF and TIMING_SDC.

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)

# Parasitics, constraints, parasitics again
# The SDC measures the tree's mean arrival, which wants the wires, and its set_load
# is only timed right once the SPEF is read after it.
read_spef $::env(TIMING_SPEF)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Paths
set_cmd_units -time ns
set sta_recovery_removal_checks_enabled 1
report_checks -path_delay max -group_path_count 5 -digits 4
report_checks -path_delay min -group_path_count 5 -digits 4

# Design size
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set die [$block getDieArea]
set cells 0
foreach instance [$block getInsts] {
  set type [[$instance getMaster] getType]
  if {$type in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} continue
  incr cells
}
puts [format "core_area_um2 = %.2f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
puts [format "die_area_um2 = %.2f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]
puts "cells = $cells"
