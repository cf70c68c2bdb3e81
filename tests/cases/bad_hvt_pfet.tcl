# a pfet_01v8_hvt in place of the pfet_01v8
set pfet pmoshvt
source [file join [file dirname [info script]] inverter.tcl]
