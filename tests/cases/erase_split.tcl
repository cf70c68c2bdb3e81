# One li1 paint cut into two pieces by an erase through its whole height.
set width 184
source [file join [file dirname [info script]] frame.tcl]
box 29 100 155 200
paint locali
box 63 100 121 200
erase locali
