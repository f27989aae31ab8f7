# ============================================================================
# sta.tcl    routed timing of the logic at one library and RC corner
# ============================================================================
# Environment: FLOW_LIB, FLOW_ODB, FLOW_RCX_RULES, FLOW_SDC, FLOW_REPORTS.
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)

# extraction
set reports $::env(FLOW_REPORTS)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $reports/routed.spef

read_sdc $::env(FLOW_SDC)
read_spef $reports/routed.spef
set_propagated_clock [all_clocks]

# reports
write_sdc -no_timestamp -digits 4 $reports/constraints.sdc
report_parasitic_annotation > $reports/annotation.rpt
check_setup -verbose > $reports/check_setup.rpt

report_checks -path_delay max -group_path_count 5 -digits 4 -fields {slew capacitance} \
    > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 -fields {slew capacitance} \
    > $reports/hold.rpt
report_worst_slack -max -digits 4 > $reports/worst_setup.rpt
report_worst_slack -min -digits 4 > $reports/worst_hold.rpt
