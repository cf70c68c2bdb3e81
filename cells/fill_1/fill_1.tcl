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

# WELLS
box -38 261 130 582
paint nwell
box 20 17 72 203
paint pwell

# PORTS
box 46 -17 46 17
label VGND c metal1
port make 1
port use ground
port class bidirectional
box 46 100 46 100
label VNB c pwell
port make 2
port use ground
port class bidirectional
box 46 527 46 561
label VPWR c metal1
port make 4
port use power
port class bidirectional
box 46 544 46 544
label VPB c nwell
port make 3
port use power
port class bidirectional

property FIXED_BBOX {0 0 92 544}
property MASKHINTS_HVTP {0 250 92 582}
property LEFclass "CORE SPACER"
