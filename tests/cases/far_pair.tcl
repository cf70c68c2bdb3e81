# An nfet whose poly contact sits 0.355 um above the diffusion, far beyond licon.14 (0.19 um).
set width 184
source [file join [file dirname [info script]] frame.tcl]

box 40 60 144 144
paint ndiff
box 77 60 107 144
paint scnmos
box 77 34 107 199
paint poly
box 59 199 127 255
paint poly
box 75 215 109 249
paint polycont
box 59 209 125 255
paint locali

box 92 232 92 232
label A c locali
port make 3
port use signal
port class input
