# Worst slacks of the routed trim_sar at one corner (CORNER, CORNER_LIB)
set results $::env(FLOW_RESULTS)
set corner $::env(CORNER)

read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_INPUTS)/trim_sar.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Checks
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
# A design with no timed path gives an infinite slack, which the caller rejects.
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
puts "${corner}_setup_slack_ns = [format %.4f $setup]"
puts "${corner}_hold_slack_ns = [format %.4f $hold]"
