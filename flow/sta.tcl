read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design putax_seq

# CONSTRAINTS AND PARASITICS
# The SDC carries the 5% early and late derate on cells and nets.
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation -report_unannotated

# COMPLETENESS
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# SLACK
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
puts "corner = $::env(FLOW_CORNER)"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
