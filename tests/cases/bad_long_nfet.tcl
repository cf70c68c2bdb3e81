# an nfet with L = 0.18 um
set nfet_right 156
source [file join [file dirname [info script]] inverter.tcl]
