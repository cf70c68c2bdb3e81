# the label of port A on locali where no li1 is drawn
set a_place {46 280}
source [file join [file dirname [info script]] inverter.tcl]
