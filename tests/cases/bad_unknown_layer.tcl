# a paint on metall, a typo for metal1
source [file join [file dirname [info script]] inverter.tcl]
box 0 496 276 592
paint metall
