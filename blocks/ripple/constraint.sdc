current_design ripple

# The adder has no clock. A virtual clock times the ports, and at 0.4 V a cell takes about a
# microsecond, so the period is in tens of microseconds (Liberty time unit 1 ns).
set period 50000
create_clock -name virtual -period $period

set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 1000 [all_inputs]
set_load 0.0015 [all_outputs]
