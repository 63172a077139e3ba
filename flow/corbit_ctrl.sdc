# corbit_ctrl constraints, TCK at 20 MHz

current_design corbit_ctrl

# Tester clock
create_clock -name tck -period 50.0 [get_ports tck]

# Sign-off derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Tester inputs
# The tester moves TDI, TEN and PD on the falling TCK edge, half a period ahead of the sampling
# edge, with up to 10 ns of skew either way at the pins. TEN and PD reach the flip-flops as the
# asynchronous clear, so these delays also set its recovery and removal checks.
set tester_inputs [get_ports {tdi ten pd}]
set_input_delay -clock tck -clock_fall -max 10.0 $tester_inputs
set_input_delay -clock tck -clock_fall -min -10.0 $tester_inputs
# Edges of 1 ns at the pins, inside the 1.5 ns that the cells allow
set_input_transition 1.0 [all_inputs]

# Fuse code
# TRIM comes from fuses and is static while the part runs, so its path through the code mux is
# not timed. The input delay only keeps the port constrained.
set_input_delay -clock tck 0.0 [get_ports {trim[*]}]
set_false_path -from [get_ports {trim[*]}]

# Switch drivers
# Code and selects drive the inverters of the ladder and the test mux through about 80 um of
# route. They must settle within half a period of the rising edge.
set analog_outputs [all_outputs]
set_load 0.02 $analog_outputs
set_output_delay -clock tck -max 25.0 $analog_outputs
set_output_delay -clock tck -min 0.0 $analog_outputs
