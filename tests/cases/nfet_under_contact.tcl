# A legal tall cell with a 0.55 um nfet under its poly contact, 0.015 um over what the dense row
# holds there.
set finger 110
source [file join [file dirname [info script]] contact_nfet.tcl]
