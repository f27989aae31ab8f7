# ============================================================================
# sta.tcl    routed timing of the logic at one library corner
# ============================================================================
# Environment: FLOW_LIB, FLOW_NETLIST, FLOW_SDC, FLOW_SPEF, FLOW_REPORTS.
read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design tuslock_logic

read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

set reports $::env(FLOW_REPORTS)
write_sdc -no_timestamp -digits 4 $reports/constraints.sdc
report_parasitic_annotation > $reports/annotation.rpt
check_setup -verbose > $reports/check_setup.rpt

report_checks -path_delay max -group_path_count 5 -digits 4 -fields {slew capacitance} \
    > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 -fields {slew capacitance} \
    > $reports/hold.rpt
report_worst_slack -max -digits 4 > $reports/worst_setup.rpt
report_worst_slack -min -digits 4 > $reports/worst_hold.rpt
exit
