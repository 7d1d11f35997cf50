# Routed slack at one Liberty corner
set results $::env(LOGIC_RESULTS)
set corner $::env(LOGIC_CORNER)
set liberty $::env(LOGIC_LIBERTY)

read_db $results/6_final.odb
read_liberty $liberty
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [get_clocks {ca cb trim_dn}]
read_spef $results/6_final.spef

# Apply the 5 % derate both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report every path with no slack
set worst_setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set worst_hold [expr {[sta::worst_slack_cmd min] * 1e9}]
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts [format "logic-flow: %s corner, worst setup %.3f ns, worst hold %.3f ns" $corner $worst_setup $worst_hold]
puts [format "slack_%s_ns = %.3f" $corner [expr {min($worst_setup, $worst_hold)}]]
