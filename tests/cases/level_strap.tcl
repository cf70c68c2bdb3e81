# An inverter with a 0.535 um nfet under its poly contact and a 0.775 um pfet, the widest that the
# dense row takes. The output strap above the input pad ends level with the bottom of the p
# diffusion, beside it and not on it. In the dense row the input pad holds the strap at least
# 1.38 um up, while the p diffusion must start at 1.37 um.
set width 368
set supply_port 2
source [file join [file dirname [info script]] cell_frame.tcl]

# N SIDE
box 27 47 189 154
paint ndiff
box 80 47 110 154
paint scnmos
box 35 59 69 93
paint ndiffc
box 147 67 181 101
paint ndiffc

# P SIDE
box 151 297 287 452
paint pdiff
box 204 297 234 452
paint scpmos
foreach x {159 245} {
    foreach y {321 389} {
        box $x $y [expr {$x + 34}] [expr {$y + 34}]
        paint pdiffc
    }
}

# GATE
box 80 21 110 226
paint poly
box 80 176 234 226
paint poly
box 204 176 234 478
paint poly
box 65 176 119 242
paint poly
box 75 192 109 226
paint polycont

# LOCAL INTERCONNECT
box 31 17 73 109
paint locali
box 29 176 109 242
paint locali
box 143 51 185 331
paint locali
box 59 297 143 331
paint locali
box 155 305 197 439
paint locali
box 241 305 283 527
paint locali

# PORTS
box 46 234 46 234
label A c locali
port make 1
port use signal
port class input
box 100 314 100 314
label Y c locali
port make 6
port use signal
port class output
