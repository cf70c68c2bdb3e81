# An inverter with a 0.75 um pfet, whose drain strap ends 0.03 um under the li1 of the two stacked
# VPWR contacts across the gate, 0.22 um away in x. Under the strap the drain pad of the nfet, the
# input pad and the output pad stand at their rules, and the output pad reaches the strap and the
# nfet's drain round the input pad on the left.
set width 368
set supply_port 2
source [file join [file dirname [info script]] cell_frame.tcl]

# N SIDE
box 81 47 217 131
paint ndiff
box 134 47 164 131
paint scnmos
box 89 67 123 101
paint ndiffc
box 175 59 209 93
paint ndiffc

# P SIDE
box 81 297 217 447
paint pdiff
box 134 297 164 447
paint scpmos
box 89 345 123 379
paint pdiffc
foreach y {333 401} {
    box 175 $y 209 [expr {$y + 34}]
    paint pdiffc
}

# GATE
box 134 21 164 473
paint poly
box 134 161 255 195
paint poly
box 245 145 299 211
paint poly
box 255 161 289 195
paint polycont

# LOCAL INTERCONNECT
box 171 17 213 109
paint locali
box 85 151 305 205
paint locali
box 17 51 127 117
paint locali
box 17 51 51 395
paint locali
box 17 239 127 273
paint locali
box 17 311 127 395
paint locali
box 171 317 213 527
paint locali

# PORTS
box 230 178 230 178
label A c locali
port make 1
port use signal
port class input
box 80 256 80 256
label Y c locali
port make 6
port use signal
port class output
