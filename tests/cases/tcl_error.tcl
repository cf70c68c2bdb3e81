box 0 -48 276 48
paint metal1
box 0 -17 276 17
paint locali
draw_rail 0 544
