set library $::env(LIBRARY)
set results $::env(RESULTS)

read_liberty lib/${library}__tt_025C_0v40.lib
read_verilog $results/6_final.v
link_design ripple
read_sdc blocks/ripple/constraint.sdc
read_spef $results/6_final.spef

report_checks -path_delay max -fields {slew cap input_pins fanout} -digits 1
report_checks -path_delay min -digits 1
report_check_types -max_slew -max_capacitance -violators
