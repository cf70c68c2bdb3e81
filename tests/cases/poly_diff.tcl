# An inverter with two 0.75 um pfet fingers. The poly bar that holds the input contact and joins
# the gates runs 0.075 um (poly.4) over the n diffusion, and the second pfet gate rises from it
# 0.015 um beside the diffusion's corner. Neither may cross the n diffusion, and each gate must
# keep crossing its own diffusion.
set width 368
set supply_port 2
source [file join [file dirname [info script]] cell_frame.tcl]

# N SIDE
box 105 47 241 131
paint ndiff
box 158 47 188 131
paint scnmos
box 113 59 147 93
paint ndiffc
box 199 67 233 101
paint ndiffc

# P SIDE
box 105 297 327 447
paint pdiff
box 158 297 188 447
paint scpmos
box 244 297 274 447
paint scpmos
foreach x {113 199 285} {
    foreach y {321 389} {
        box $x $y [expr {$x + 34}] [expr {$y + 34}]
        paint pdiffc
    }
}

# GATE
box 158 21 188 473
paint poly
box 244 146 274 473
paint poly
box 65 146 274 219
paint poly
box 75 169 109 203
paint polycont

# LOCAL INTERCONNECT
box 109 17 151 109
paint locali
box 29 153 113 219
paint locali
box 195 51 237 439
paint locali
box 109 305 151 527
paint locali
box 281 305 323 527
paint locali

# PORTS
box 92 211 92 211
label A c locali
port make 1
port use signal
port class input
box 216 250 216 250
label Y c locali
port make 6
port use signal
port class output
