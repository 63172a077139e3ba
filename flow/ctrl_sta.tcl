# Sign-off timing of the routed corbit_ctrl at one Liberty corner, run by flow/ctrl_flow.py

read_liberty $::env(CTRL_LIBERTY)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)

# Constraints and parasitics as read
check_setup -verbose
report_parasitic_annotation

# Worst slack and its paths
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
