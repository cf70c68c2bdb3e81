package ifneeded fashrink 1.0 [list source [file join $dir fashrink.tcl]]
