# no VGND li1 rail
set vgnd_locali 0
source [file join [file dirname [info script]] inverter.tcl]
