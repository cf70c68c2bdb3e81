# An inverter with two 0.75 um pfet fingers, whose drain contacts are joined by a li1 strap that
# ends 0.02 um under the p diffusion. Under the strap the VGND contact, the input pad and the
# output pad stand at their rules, so the strap can go no lower.
set width 368
set supply_port 2
source [file join [file dirname [info script]] cell_frame.tcl]

# N SIDE
box 147 47 283 131
paint ndiff
box 200 47 230 131
paint scnmos
box 155 59 189 93
paint ndiffc
box 241 67 275 101
paint ndiffc

# P SIDE
box 61 297 283 447
paint pdiff
box 114 297 144 447
paint scpmos
box 200 297 230 447
paint scpmos
box 69 309 103 343
paint pdiffc
box 155 401 189 435
paint pdiffc
box 241 309 275 343
paint pdiffc

# GATE
box 200 21 230 473
paint poly
box 114 150 144 473
paint poly
box 65 150 230 184
paint poly
box 65 134 119 200
paint poly
box 75 150 109 184
paint polycont

# LOCAL INTERCONNECT
box 151 17 193 109
paint locali
box 59 143 193 191
paint locali
box 237 51 279 327
paint locali
box 151 225 279 259
paint locali
box 65 293 107 359
paint locali
box 107 293 237 327
paint locali
box 237 293 279 359
paint locali
box 151 361 193 527
paint locali

# PORTS
box 138 167 138 167
label A c locali
port make 1
port use signal
port class input
box 200 242 200 242
label Y c locali
port make 6
port use signal
port class output
