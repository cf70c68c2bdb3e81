# An nfet whose poly contact sits 0.305 um above the diffusion, far beyond licon.14 (0.19 um).
# $over is the pad's poly above the contact, 0.08 um unless the test sets it, and port 0 leaves
# the signal port out.
set width 184
source [file join [file dirname [info script]] frame.tcl]
if {![info exists over]} {
    set over 16
}
if {![info exists port]} {
    set port 1
}

box 27 60 157 144
paint ndiff
box 77 60 107 144
paint scnmos
box 77 34 107 189
paint poly
box 59 189 127 [expr {239 + $over}]
paint poly
box 75 205 109 239
paint polycont
box 59 199 125 249
paint locali

if {$port} {
    box 92 222 92 222
    label A c locali
    port make 3
    port use signal
    port class input
}
