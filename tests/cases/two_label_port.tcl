# an inverter whose last port is made with two labels under the box
source [file join [file dirname [info script]] inverter.tcl]
box 60 100 60 100
label P1 c locali
box 70 100 70 100
label P2 c locali
box 60 100 70 100
port make 9
