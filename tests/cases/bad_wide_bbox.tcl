# FIXED_BBOX 0.05 um wider than the drawing
set bbox_width 286
source [file join [file dirname [info script]] inverter.tcl]
