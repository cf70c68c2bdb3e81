# A li1 strap drawn as two abutting boxes of one width on the n side, with a port on it.
set width 184
source [file join [file dirname [info script]] frame.tcl]
box 27 60 157 144
paint ndiff
box 77 60 107 144
paint scnmos
box 77 34 107 170
paint poly
box 29 100 63 160
paint locali
box 29 160 63 240
paint locali
box 46 200 46 200
label A c locali
port make 3
port use signal
port class input
