# no VPWR met1 rail
set vpwr_metal1 0
source [file join [file dirname [info script]] inverter.tcl]
