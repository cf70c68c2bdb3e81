# the label of port A on metal1
box 29 187 63 255
paint metal1
set a_layer metal1
source [file join [file dirname [info script]] inverter.tcl]
