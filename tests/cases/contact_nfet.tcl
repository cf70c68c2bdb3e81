# An nfet of finger W = $finger units with its poly contact 0.19 um (licon.14) above the diffusion,
# and no signal port, because its pad covers no pin grid column.
set width 184
source [file join [file dirname [info script]] frame.tcl]

set top [expr {47 + $finger}]
set contact [expr {$top + 38}]
box 27 47 157 $top
paint ndiff
box 77 47 107 $top
paint scnmos
box 77 21 107 $contact
paint poly
box 59 [expr {$contact - 16}] 127 [expr {$contact + 50}]
paint poly
box 75 $contact 109 [expr {$contact + 34}]
paint polycont
box 67 [expr {$contact - 16}] 117 [expr {$contact + 50}]
paint locali
