# no VPWR met1 rail
# RAILS
box 0 -48 276 48
paint metal1
box 0 -17 276 17
paint locali
box 0 527 276 561
paint locali
foreach x {29 121 213} {
    box $x -17 [expr {$x + 34}] 17
    paint viali
    box $x 527 [expr {$x + 34}] 561
    paint viali
}

# WELLS
box -38 261 314 582
paint nwell
box 20 17 256 203
paint pwell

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
box 71 305 113 527
paint locali
box 29 165 117 255
paint locali
box 157 62 199 439
paint locali
box 199 173 244 255
paint locali

# PORTS
box 46 221 46 221
label A c locali
port make 1
port use signal
port class input
box 230 221 230 221
label Y c locali
port make 6
port use signal
port class output
box 138 -17 138 17
label VGND c metal1
port make 2
port use ground
port class bidirectional
box 138 527 138 561
label VPWR c metal1
port make 5
port use power
port class bidirectional
box 138 544 138 544
label VPB c nwell
port make 4
port use power
port class bidirectional
box 138 100 138 100
label VNB c pwell
port make 3
port use ground
port class bidirectional

property FIXED_BBOX {0 0 276 544}
property MASKHINTS_NSDM {0 -38 276 203}
property MASKHINTS_PSDM {0 271 276 582}
property MASKHINTS_HVTP {0 506 276 582}
property LEFclass CORE
