box 0 -48 276 48
paint metal1
