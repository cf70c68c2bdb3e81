# Two li1 boxes of one x extent that overlap in y, on the n side and on the p side, so that Magic
# merges each pair into one tile and the inner edges of the boxes lie inside it.
set width 184
source [file join [file dirname [info script]] frame.tcl]
box 27 60 157 144
paint ndiff
box 77 60 107 144
paint scnmos
box 77 34 107 170
paint poly
box 29 100 63 180
paint locali
box 29 140 63 220
paint locali
box 121 300 155 380
paint locali
box 121 340 155 420
paint locali
