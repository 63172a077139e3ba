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

# Violators of every check type
# corbit/flow_reports.py reads the lines between the two markers, and any line there but the
# empty path table fails the flow.
puts "== violators"
report_check_types -violators -digits 4 -max_delay -min_delay -recovery -removal \
  -clock_gating_setup -clock_gating_hold -max_slew -min_slew -max_fanout -min_fanout \
  -max_capacitance -min_capacitance -min_pulse_width -min_period -max_skew
puts "== end of violators"
