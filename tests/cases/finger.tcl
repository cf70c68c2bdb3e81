# One device of finger W = $finger units and no contact; $type is scnmos or scpmos.
set width 184
source [file join [file dirname [info script]] frame.tcl]

if {$type eq "scnmos"} {
    set bottom 60
    set diffusion ndiff
} else {
    set bottom 297
    set diffusion pdiff
}
set top [expr {$bottom + $finger}]
box 27 $bottom 157 $top
paint $diffusion
box 77 $bottom 107 $top
paint $type
box 77 [expr {$bottom - 26}] 107 [expr {$top + 26}]
paint poly
box 77 $bottom 107 $top
paint $type
