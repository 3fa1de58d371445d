# Final timing at one corner

foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Read the parasitics after the SDC, because a load set later is timed
# without them.
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Collect the figures
set setup [worst_slack -max]
set hold [worst_slack -min]
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
  error "no constrained path at the $::env(FLOW_CORNER) corner"
}
set electrical [expr {
  [sta::max_slew_violation_count]
  + [sta::max_capacitance_violation_count]
  + [sta::max_fanout_violation_count]
}]
set antenna [check_antennas]

set figures [open $::env(FLOW_FIGURES) w]
puts $figures "setup [format %.4f $setup]"
puts $figures "hold [format %.4f $hold]"
puts $figures "electrical $electrical"
puts $figures "antenna $antenna"
close $figures
