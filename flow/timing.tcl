# Sign-off timing of the routed block at one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
set ::clock_tree_built 1
source $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

# Write the worst paths, then the worst slacks
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $::env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 >> $::env(FLOW_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(FLOW_REPORT)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
