# ---------------------------------------------------------------------------
# flow_figures.tcl   slack, routing faults and size of the routed block
# ---------------------------------------------------------------------------

set results  $::env(NWR_RESULTS)
set platform $::env(NWR_PLATFORM_DIR)
set sdc      $::env(NWR_SDC)
set drc_file $::env(NWR_DRC_REPORT)

# ---------------------------------------------------------------------------
# Design at both corners
# ---------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

# the flow's own extraction serves both corners
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set ::clock_tree_built 1
read_sdc $sdc
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

check_setup -verbose

foreach corner {slow fast} {
  set setup [worst_slack -corner $corner -max]
  set hold  [worst_slack -corner $corner -min]
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
  puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
  puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
  puts [format "slack_%s_ns = %.3f" $corner [expr {min($setup, $hold)}]]
}

report_checks -corner slow -path_delay max -from [all_registers -clock count] \
  -to [all_registers -clock sclk] -group_path_count 16 -format end
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical_violations = [expr {[sta::max_slew_violation_count] \
  + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"

# ---------------------------------------------------------------------------
# Routing faults
# ---------------------------------------------------------------------------

drt::check_drc -output_file $drc_file

# ---------------------------------------------------------------------------
# Cells and area
# ---------------------------------------------------------------------------

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set cells 0
set area  0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $area]
puts [format "die_area_um2 = %.1f" \
  [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
