# a misspelt box command after the cell
source [file join [file dirname [info script]] inverter.tcl]
bx 0 496 276 592
