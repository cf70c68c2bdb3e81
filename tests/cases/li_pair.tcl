# Two li1 pads $gap units apart in x, B above A. At 0.165 um (33 units) they are closer than li.3,
# so B must stay above A by the rest of the distance; at 0.17 um (34 units) B may drop beside A.
set width 184
set supply_port 3
source [file join [file dirname [info script]] cell_frame.tcl]
if {![info exists gap]} {
    set gap 33
}
set left [expr {75 + $gap}]

# LOCAL INTERCONNECT
box 17 51 75 117
paint locali
box $left 151 [expr {$left + 58}] 217
paint locali

# PORTS
box 46 84 46 84
label A c locali
port make 1
port use signal
port class input
box [expr {$left + 29}] 184 [expr {$left + 29}] 184
label B c locali
port make 2
port use signal
port class input
