# The same two li1 pieces as erase_li.tcl, drawn as two paints.
set width 184
source [file join [file dirname [info script]] frame.tcl]
box 27 60 157 144
paint ndiff
box 77 60 107 144
paint scnmos
box 77 34 107 189
paint poly
box 59 189 127 255
paint poly
box 75 205 109 239
paint polycont
box 59 100 125 140
paint locali
box 59 199 125 249
paint locali
