# An inverter whose input label sits 0.01 um inside the bottom of its pad, over the VGND li1 below
# the pad, and whose VNB label sits 0.015 um inside the bottom of the pwell.
set width 276
set supply_port 2
set vnb {138 20}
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
box 71 305 113 527
paint locali
box 157 62 199 439
paint locali
box 199 173 244 255
paint locali

# PORTS
box 92 167 92 167
label A c locali
port make 1
port use signal
port class input
box 230 221 230 221
label Y c locali
port make 6
port use signal
port class output
