# Rails, wells, supply and body ports and properties of a tall test cell $width units wide, as
# cells/inv_1 draws them. The supply and body ports are numbered from $supply_port on, after the
# cell's own ports whose names sort before them, and $vnb places the VNB label on the pwell.
foreach {name value} {supply_port 1 vnb {46 100}} {
    if {![info exists $name]} {
        set $name $value
    }
}

# RAILS
box 0 -48 $width 48
paint metal1
box 0 496 $width 592
paint metal1
box 0 -17 $width 17
paint locali
box 0 527 $width 561
paint locali
for {set x 29} {$x < $width} {incr x 92} {
    box $x -17 [expr {$x + 34}] 17
    paint viali
    box $x 527 [expr {$x + 34}] 561
    paint viali
}

# WELLS
box -38 261 [expr {$width + 38}] 582
paint nwell
box 20 17 [expr {$width - 20}] 203
paint pwell

# SUPPLY AND BODY PORTS
set middle [expr {$width / 2}]
box $middle -17 $middle 17
label VGND c metal1
port make $supply_port
port use ground
port class bidirectional
box {*}$vnb {*}$vnb
label VNB c pwell
port make [expr {$supply_port + 1}]
port use ground
port class bidirectional
# VPB's point lies in VPWR's box, so VPWR is labelled first and port make takes its own label
box $middle 527 $middle 561
label VPWR c metal1
port make [expr {$supply_port + 3}]
port use power
port class bidirectional
box $middle 544 $middle 544
label VPB c nwell
port make [expr {$supply_port + 2}]
port use power
port class bidirectional

property FIXED_BBOX [list 0 0 $width 544]
property MASKHINTS_NSDM [list 0 -38 $width 203]
property MASKHINTS_PSDM [list 0 271 $width 582]
property MASKHINTS_HVTP [list 0 506 $width 582]
property LEFclass CORE
