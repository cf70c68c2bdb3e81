# RAILS
box 0 -48 368 48
paint metal1
box 0 496 368 592
paint metal1
box 0 -17 368 17
paint locali
box 0 527 368 561
paint locali
for {set x 29} {$x < 368} {incr x 92} {
    box $x -17 [expr {$x + 34}] 17
    paint viali
    box $x 527 [expr {$x + 34}] 561
    paint viali
}

# WELLS
box -38 261 406 582
paint nwell
box 20 17 348 203
paint pwell

# N SIDE
box 205 47 341 143
paint ndiff
box 258 47 288 143
paint scnmos
foreach x {213 299} {
    box $x 78 [expr {$x + 34}] 112
    paint ndiffc
}

# P SIDE
box 27 297 163 427
paint pdiff
box 80 297 110 427
paint scpmos
foreach y {309 381} {
    box 35 $y 69 [expr {$y + 34}]
    paint pdiffc
}
box 121 309 155 343
paint pdiffc

# GATES
# Each gate has its own pad, clear of the other device's diffusion. Both pads keep their nitride
# poly cut 0.27 um (npc.2) inside the side edges, so a neighbour's cut may come up to the edge.
box 258 21 288 231
paint poly
box 246 165 300 231
paint poly
box 256 181 290 215
paint polycont
box 80 165 110 453
paint poly
box 68 165 122 231
paint poly
box 78 181 112 215
paint polycont

# LOCAL INTERCONNECT
# supplies
box 299 0 333 128
paint locali
box 35 293 69 527
paint locali
# LO, nfet drain to pfet gate
box 78 78 263 112
paint locali
box 78 78 155 231
paint locali
# HI, pfet drain to nfet gate
box 105 309 290 343
paint locali
box 213 165 290 343
paint locali

# PORTS
box 230 326 230 326
label HI c locali
port make 1
port use signal
port class output
box 138 95 138 95
label LO c locali
port make 2
port use signal
port class output
box 184 -17 184 17
label VGND c metal1
port make 3
port use ground
port class bidirectional
box 184 100 184 100
label VNB c pwell
port make 4
port use ground
port class bidirectional
box 184 527 184 561
label VPWR c metal1
port make 6
port use power
port class bidirectional
box 184 544 184 544
label VPB c nwell
port make 5
port use power
port class bidirectional

property FIXED_BBOX {0 0 368 544}
property MASKHINTS_NSDM {0 -38 368 203}
property MASKHINTS_PSDM {0 271 368 582}
property MASKHINTS_HVTP {0 506 368 582}
property LEFclass CORE
