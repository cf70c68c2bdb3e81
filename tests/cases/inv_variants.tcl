# The changes to inv_1 that tests/cases/inv_variant.tcl makes for some tests.
set split_pad {{box 29 165 117 255
paint locali} {box 29 165 117 210
paint locali
box 29 210 117 255
paint locali}}
set vpb_low {{box 138 544 138 544} {box 138 400 138 400}}
set nfet_051 {{box 67 47 203 143} {box 67 47 203 149} {box 120 47 150 143} {box 120 47 150 149} {box 59 165 150 231} {box 59 171 150 237} {box 75 181 109 215} {box 75 187 109 221} {box 29 165 117 255} {box 29 171 117 255}}
