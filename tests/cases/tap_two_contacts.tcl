# The first tall tap_1, with two n-tie contacts, which do not fit the dense row.
# RAILS
box 0 -48 92 48
paint metal1
box 0 496 92 592
paint metal1
box 0 -17 92 17
paint locali
box 0 527 92 561
paint locali
box 29 -17 63 17
paint viali
box 29 527 63 561
paint viali

# WELL
box -38 261 130 582
paint nwell

# SUBSTRATE TIE
box 27 72 65 160
paint psubdiff
box 29 99 63 133
paint psubdiffcont
box 29 0 63 149
paint locali

# WELL TIE
box 27 316 65 476
paint nsubdiff
foreach y {345 413} {
    box 29 $y 63 [expr {$y + 34}]
    paint nsubdiffcont
}
box 29 329 63 527
paint locali

# PORTS
box 46 -17 46 17
label VGND c metal1
port make 1
port use ground
port class bidirectional
box 46 527 46 561
label VPWR c metal1
port make 2
port use power
port class bidirectional

property FIXED_BBOX {0 0 92 544}
property MASKHINTS_NSDM {0 -38 92 38 0 279 92 506}
property MASKHINTS_PSDM {0 38 92 195 0 506 92 582}
property MASKHINTS_HVTP {0 250 92 582}
property MASKHINTS_STDCELL {0 0 92 544}
property LEFclass "CORE WELLTAP"
