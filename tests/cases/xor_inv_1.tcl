# The dense inv_1 as fashrink wrote it in tiles, kept apart from dense/inv_1.tcl so that the
# tests of gds_xor.py do not follow the writer.

# NWELL
box -38 238 314 514
paint nwell

# PWELL
box 20 17 256 204
paint pwell

# SCNMOS
box 120 47 150 143
paint scnmos

# SCPMOS
box 120 279 150 429
paint scpmos

# NDIFF
box 67 47 120 67
paint ndiff
box 67 67 75 101
paint ndiff
box 67 101 120 143
paint ndiff
box 109 67 120 101
paint ndiff
box 150 47 203 67
paint ndiff
box 150 67 161 101
paint ndiff
box 150 101 203 143
paint ndiff
box 195 67 203 101
paint ndiff

# PDIFF
box 67 279 120 307
paint pdiff
box 67 307 75 341
paint pdiff
box 67 341 120 375
paint pdiff
box 67 375 75 409
paint pdiff
box 67 409 120 429
paint pdiff
box 109 307 120 341
paint pdiff
box 109 375 120 409
paint pdiff
box 150 279 203 307
paint pdiff
box 150 307 161 341
paint pdiff
box 150 341 203 375
paint pdiff
box 150 375 161 409
paint pdiff
box 150 409 203 429
paint pdiff
box 195 307 203 341
paint pdiff
box 195 375 203 409
paint pdiff

# NDIFFC
box 75 67 109 101
paint ndiffc
box 161 67 195 101
paint ndiffc

# PDIFFC
box 75 307 109 341
paint pdiffc
box 75 375 109 409
paint pdiffc
box 161 307 195 341
paint pdiffc
box 161 375 195 409
paint pdiffc

# POLY
box 59 158 150 181
paint poly
box 59 181 75 215
paint poly
box 59 215 150 231
paint poly
box 109 181 150 215
paint poly
box 120 21 150 47
paint poly
box 120 143 150 158
paint poly
box 120 231 150 279
paint poly
box 120 429 150 455
paint poly

# POLYCONT
box 75 181 109 215
paint polycont

# LOCALI
box 0 -17 29 17
paint locali
box 0 459 29 493
paint locali
box 29 158 117 181
paint locali
box 29 181 75 215
paint locali
box 29 215 117 231
paint locali
box 63 -17 121 17
paint locali
box 63 459 121 493
paint locali
box 71 17 113 67
paint locali
box 71 67 75 101
paint locali
box 71 101 113 117
paint locali
box 71 291 113 307
paint locali
box 71 307 75 341
paint locali
box 71 341 113 375
paint locali
box 71 375 75 409
paint locali
box 71 409 113 459
paint locali
box 109 67 113 101
paint locali
box 109 181 117 215
paint locali
box 109 307 113 341
paint locali
box 109 375 113 409
paint locali
box 155 -17 213 17
paint locali
box 155 459 213 493
paint locali
box 157 51 199 67
paint locali
box 157 67 161 101
paint locali
box 157 101 199 158
paint locali
box 157 158 244 231
paint locali
box 157 231 199 307
paint locali
box 157 307 161 341
paint locali
box 157 341 199 375
paint locali
box 157 375 161 409
paint locali
box 157 409 199 425
paint locali
box 195 67 199 101
paint locali
box 195 307 199 341
paint locali
box 195 375 199 409
paint locali
box 247 -17 276 17
paint locali
box 247 459 276 493
paint locali

# VIALI
box 29 -17 63 17
paint viali
box 29 459 63 493
paint viali
box 121 -17 155 17
paint viali
box 121 459 155 493
paint viali
box 213 -17 247 17
paint viali
box 213 459 247 493
paint viali

# METAL1
box 0 -33 276 -17
paint metal1
box 0 -17 29 17
paint metal1
box 0 17 276 33
paint metal1
box 0 443 276 459
paint metal1
box 0 459 29 493
paint metal1
box 0 493 276 509
paint metal1
box 63 -17 121 17
paint metal1
box 63 459 121 493
paint metal1
box 155 -17 213 17
paint metal1
box 155 459 213 493
paint metal1
box 247 -17 276 17
paint metal1
box 247 459 276 493
paint metal1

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
