# the label Y without port make
set y_port 0
source [file join [file dirname [info script]] inverter.tcl]
