# The shapes of xor_inv_1.tcl drawn as a few overlapping boxes. Contacts are painted last,
# because a contact replaces the diffusion, poly or li1 under it.

# WELLS
box -38 238 314 514
paint nwell
box 20 17 256 204
paint pwell

# DIFFUSION
box 67 47 120 143
paint ndiff
box 150 47 203 143
paint ndiff
box 120 47 150 143
paint scnmos
box 67 279 120 429
paint pdiff
box 150 279 203 429
paint pdiff
box 120 279 150 429
paint scpmos

# POLY
box 120 21 150 47
paint poly
box 120 143 150 279
paint poly
box 120 429 150 455
paint poly
box 59 158 150 231
paint poly

# LOCAL INTERCONNECT
box 0 -17 276 17
paint locali
box 0 459 276 493
paint locali
box 71 17 113 117
paint locali
box 71 291 113 459
paint locali
box 29 158 117 231
paint locali
box 157 51 199 425
paint locali
box 157 158 244 231
paint locali

# METAL1
box 0 -33 276 33
paint metal1
box 0 443 276 509
paint metal1

# CONTACTS
foreach x {75 161} {
    box $x 67 [expr {$x + 34}] 101
    paint ndiffc
    foreach y {307 375} {
        box $x $y [expr {$x + 34}] [expr {$y + 34}]
        paint pdiffc
    }
}
box 75 181 109 215
paint polycont
foreach x {29 121 213} {
    box $x -17 [expr {$x + 34}] 17
    paint viali
    box $x 459 [expr {$x + 34}] 493
    paint viali
}

# PORTS
box 46 170 46 170
label A c locali
port make 1
port use signal
port class input
box 138 -17 138 17
label VGND c metal1
port make 2
port use ground
port class bidirectional
box 138 67 138 67
label VNB c pwell
port make 3
port use ground
port class bidirectional
box 138 459 138 493
label VPWR c metal1
port make 5
port use power
port class bidirectional
box 138 476 138 476
label VPB c nwell
port make 4
port use power
port class bidirectional
box 230 170 230 170
label Y c locali
port make 6
port use signal
port class output

property FIXED_BBOX {0 0 276 476}
property MASKHINTS_NSDM {0 -38 276 204}
property MASKHINTS_PSDM {0 248 276 514}
property LEFclass CORE
