# RAILS
box 0 -48 828 48
paint metal1
box 0 496 828 592
paint metal1
box 0 -17 828 17
paint locali
box 0 527 828 561
paint locali
for {set x 29} {$x < 828} {incr x 92} {
    box $x -17 [expr {$x + 34}] 17
    paint viali
    box $x 527 [expr {$x + 34}] 561
    paint viali
}

# WELLS
box -38 261 866 582
paint nwell
box 20 17 808 203
paint pwell

# N SIDE
box 82 47 794 143
paint ndiff
foreach x {135 231 303 399 591 711} {
    box $x 47 [expr {$x + 30}] 143
    paint scnmos
}
foreach x {90 181 349 650 752} {
    box $x 78 [expr {$x + 34}] 112
    paint ndiffc
}

# P SIDE
box 82 320 794 450
paint pdiff
# output pfet, 0.1 um wider below
box 656 300 794 320
paint pdiff
foreach x {135 231 399 495 591} {
    box $x 320 [expr {$x + 30}] 450
    paint scpmos
}
box 711 300 741 450
paint scpmos
box 90 332 124 366
paint pdiffc
box 752 404 786 438
paint pdiffc
foreach x {181 445 650} {
    box $x 408 [expr {$x + 34}] 442
    paint pdiffc
}

# GATES
# gates of both sides
foreach x {135 231 399 591 711} {
    box $x 21 [expr {$x + 30}] 476
    paint poly
}
# SB gates, n side then p side
box 303 21 333 231
paint poly
box 495 165 525 476
paint poly
# gate pads
foreach {left x} {111 121 207 217 303 313 399 409 495 505 591 601 687 697} {
    box $left 165 [expr {$left + 54}] 231
    paint poly
    box $x 181 [expr {$x + 34}] 215
    paint polycont
}

# LOCAL INTERCONNECT
# supplies
foreach x {181 650} {
    box $x 0 [expr {$x + 34}] 128
    paint locali
    box $x 392 [expr {$x + 34}] 527
    paint locali
}
# SB to both SB gates
box 53 62 124 128
paint locali
box 53 62 87 299
paint locali
box 53 265 539 299
paint locali
box 90 299 124 382
paint locali
box 313 165 347 265
paint locali
box 505 165 539 265
paint locali
# input pads
box 121 165 155 231
paint locali
box 217 165 251 231
paint locali
box 597 165 635 231
paint locali
# S and M pads
box 409 165 443 231
paint locali
box 697 165 731 231
paint locali
# M drains
box 333 78 399 116
paint locali
box 445 392 479 458
paint locali
# output strap
box 752 62 799 128
paint locali
box 765 62 799 454
paint locali
box 752 388 799 454
paint locali

# METAL1
# S and M run in metal1, because the SB li1 closes round the S gate pad and passes between
# the M drains. Both keep clear of the A0, A1 and X li1, so that a router can drop a via on
# each signal pin.
foreach {x y} {121 181 409 181 697 181 349 82 445 408} {
    box $x $y [expr {$x + 34}] [expr {$y + 34}]
    paint viali
}
# S over the p side to the select inverter
box 109 175 167 346
paint metal1
box 109 300 455 346
paint metal1
box 397 175 455 346
paint metal1
# M under the n side to the output inverter
box 337 76 743 122
paint metal1
box 483 76 511 448
paint metal1
box 433 402 511 448
paint metal1
box 685 76 743 221
paint metal1

# PORTS
box 230 198 230 198
label A0 c locali
port make 1
port use signal
port class input
box 598 198 598 198
label A1 c locali
port make 2
port use signal
port class input
box 138 198 138 198
label S c locali
port make 3
port use signal
port class input
box 414 -17 414 17
label VGND c metal1
port make 4
port use ground
port class bidirectional
box 414 100 414 100
label VNB c pwell
port make 5
port use ground
port class bidirectional
box 414 527 414 561
label VPWR c metal1
port make 7
port use power
port class bidirectional
box 414 544 414 544
label VPB c nwell
port make 6
port use power
port class bidirectional
box 782 238 782 238
label X c locali
port make 8
port use signal
port class output

property FIXED_BBOX {0 0 828 544}
property MASKHINTS_NSDM {0 -38 828 203}
property MASKHINTS_PSDM {0 271 828 582}
property MASKHINTS_HVTP {0 506 828 582}
property LEFclass CORE
