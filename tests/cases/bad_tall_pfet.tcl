# the pfet gate top at 2.355 um, 5 nm above the hvtp.4 limit
set pfet_top 471
source [file join [file dirname [info script]] inverter.tcl]
