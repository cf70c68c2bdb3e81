# the cell and FIXED_BBOX 0.05 um wider than 1.38 um
set width 286
source [file join [file dirname [info script]] inverter.tcl]
