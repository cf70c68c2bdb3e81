# A lone li1 strap across the nwell edge with a power label drawn as a line that also crosses it.
set width 184
source [file join [file dirname [info script]] frame.tcl]
box 29 150 63 350
paint locali
box 46 200 46 320
label KAPWR c locali
port make 3
port use power
port class bidirectional
