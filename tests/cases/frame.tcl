# Rails, band nwell, power ports and properties of a tall test cell $width units wide. A test may
# take a rail or the hvtp strip away, or give FIXED_BBOX another width.
foreach {name value} {vpwr_metal1 1 vgnd_locali 1 hvtp 1} {
    if {![info exists $name]} {
        set $name $value
    }
}
if {![info exists bbox_width]} {
    set bbox_width $width
}

box 0 -48 $width 48
paint metal1
if {$vpwr_metal1} {
    box 0 496 $width 592
    paint metal1
}
if {$vgnd_locali} {
    box 0 -17 $width 17
    paint locali
}
box 0 527 $width 561
paint locali
for {set x 29} {$x < $width} {incr x 92} {
    box $x -17 [expr {$x + 34}] 17
    paint viali
    box $x 527 [expr {$x + 34}] 561
    paint viali
}
box -38 261 [expr {$width + 38}] 582
paint nwell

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

property FIXED_BBOX [list 0 0 $bbox_width 544]
property MASKHINTS_NSDM [list 0 -38 $width 203]
property MASKHINTS_PSDM [list 0 271 $width 582]
if {$hvtp} {
    property MASKHINTS_HVTP [list 0 506 $width 582]
}
property LEFclass CORE
