# The tall inv_1 as first drawn, kept apart from the cell so that the input error cases do not
# follow its changes. A case may change the pfet, the nfet's gate, or the label of A or Y.
foreach {name value} {width 276 pfet scpmos pfet_top 447 nfet_right 150 a_place {46 221} a_layer locali y_port 1} {
    if {![info exists $name]} {
        set $name $value
    }
}
source [file join [file dirname [info script]] frame.tcl]

box 20 17 256 203
paint pwell

# N SIDE
box 67 47 203 143
paint ndiff
box 120 47 $nfet_right 143
paint scnmos
box 75 78 109 112
paint ndiffc
box 161 78 195 112
paint ndiffc

# P SIDE
box 67 297 203 $pfet_top
paint pdiff
box 120 297 150 $pfet_top
paint $pfet
foreach y {321 389} {
    box 75 $y 109 [expr {$y + 34}]
    paint pdiffc
    box 161 $y 195 [expr {$y + 34}]
    paint pdiffc
}

# GATE
box 120 21 150 473
paint poly
box 59 165 150 231
paint poly
box 75 181 109 215
paint polycont

# LOCAL INTERCONNECT
box 71 0 113 128
paint locali
box 71 305 113 527
paint locali
box 29 165 117 255
paint locali
box 157 62 199 439
paint locali
box 199 173 244 255
paint locali

# PORTS
lassign $a_place x y
box $x $y $x $y
label A c $a_layer
port make 3
port use signal
port class input
box 230 221 230 221
label Y c locali
if {$y_port} {
    port make 4
    port use signal
    port class output
}
