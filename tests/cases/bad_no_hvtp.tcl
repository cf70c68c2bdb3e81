# no MASKHINTS_HVTP
set hvtp 0
source [file join [file dirname [info script]] inverter.tcl]
