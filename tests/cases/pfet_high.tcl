# A pfet and a lone li1 bar, both above the nwell edge, so that both are placed high.
set width 184
source [file join [file dirname [info script]] frame.tcl]

box 27 340 157 440
paint pdiff
box 77 340 107 440
paint scpmos
box 77 314 107 466
paint poly
box 29 300 63 400
paint locali

box 46 350 46 350
label B c locali
port make 3
port use signal
port class input
