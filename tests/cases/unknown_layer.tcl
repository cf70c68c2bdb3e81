box 0 -48 276 48
paint metal1
box 0 496 276 592
paint metall
property FIXED_BBOX {0 0 276 544}
