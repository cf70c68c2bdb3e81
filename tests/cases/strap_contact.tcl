# An inverter whose output strap crosses the upper drain contact of the pfet and covers only its
# upper 0.12 um in y: the strap starts 0.05 um above the contact's bottom and ends 0.05 um above
# its top. The drain column encloses the contact as usual.
set width 276
set supply_port 2
source [file join [file dirname [info script]] cell_frame.tcl]

# N SIDE
box 67 47 203 143
paint ndiff
box 120 47 150 143
paint scnmos
box 75 78 109 112
paint ndiffc
box 161 78 195 112
paint ndiffc

# P SIDE
box 67 297 203 447
paint pdiff
box 120 297 150 447
paint scpmos
foreach y {321 389} {
    box 75 $y 109 [expr {$y + 34}]
    paint pdiffc
}
foreach y {321 389} {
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
box 29 165 117 255
paint locali
box 71 305 111 527
paint locali
box 157 62 199 439
paint locali
box 145 399 244 433
paint locali

# PORTS
box 46 221 46 221
label A c locali
port make 1
port use signal
port class input
box 230 416 230 416
label Y c locali
port make 6
port use signal
port class output
