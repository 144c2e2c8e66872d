# Worst slack of the routed SAR controller at one Liberty corner
# Only one corner is loaded, so setup and hold are each judged at the corner that binds them.
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_parasitic_annotation
report_checks -path_delay $::env(PATH_DELAY) -format full_clock_expanded -digits 4
puts "worst_slack [sta::format_time [sta::worst_slack_cmd $::env(PATH_DELAY)] 6]"
