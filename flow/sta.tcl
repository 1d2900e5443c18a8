# ==============================================================================
# sta.tcl    slack of the routed logic at one Liberty corner
# ==============================================================================

read_db    $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc   $::env(FLOW_SDC)
read_spef  $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# 5% on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "antenna_violations = [check_antennas]"
exit
