package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root fashrink fashrink.tcl]

set template ""
source $root/templates/fr238.tcl
set dense $template

proc port {name x y} {
    dict create text $name layer locali x1 $x y1 $y x2 $x y2 $y port 3 use signal class input
}

# the li1 rails of a dense cell two sites wide, with their contacts
set rails {
    {locali 0 -17 29 17} {viali 29 -17 63 17} {locali 63 -17 121 17} {viali 121 -17 155 17}
    {locali 155 -17 184 17} {locali 0 459 29 493} {viali 29 459 63 493} {locali 63 459 121 493}
    {viali 121 459 155 493} {locali 155 459 184 493}
}

# a pad with a poly contact, as the far_pair case compacts it
set pad {
    {locali 59 146 125 169} {locali 59 169 75 203} {polycont 75 169 109 203}
    {locali 109 169 125 203} {locali 59 203 125 209}
}

proc place {tiles labels} {
    lassign [fashrink::pins::place [concat $::rails $tiles] $labels $::dense 184] placed stubs moves
    list [lmap label $placed {list [dict get $label text] [dict get $label x1] [dict get $label y1]}] \
        [lsort -integer -index 1 $stubs] $moves
}

# MOVES
test pin-moves {a label moves to the nearest grid point inside its net} -body {
    place {{locali 29 158 117 231}} [list [port A 46 215]]
} -result {{{A 46 170}} {} {{A: 0.230 1.075 um to 0.230 0.850 um}}}

test pin-moves-from-source {a label with its place in the source is reported as moving from there} -body {
    set label [port A 46 215]
    dict set label source {83 210}
    lindex [place {{locali 29 158 117 231}} [list $label]] 2
} -result {{A: 0.415 1.050 um to 0.230 0.850 um}}

test pin-stays {a label on a grid point inside its net does not move} -body {
    place {{locali 29 158 117 231}} [list [port A 46 170]]
} -result {{{A 46 170}} {} {}}

# STUBS
# Grid points 0.23 and 0.69 um lie outside the pad. The square at the nearer one reaches into the
# pad, and only the part outside the pad is drawn.
test pin-stub-left {a stub goes to the nearer grid point, left of the pad} -body {
    place $pad [list [port A 90 169]]
} -result {{{A 46 170}} {{29 153 59 169} {29 169 59 187}} {{A: 0.450 0.845 um to 0.230 0.850 um, with a li1 stub}}}

test pin-stub-right {a stub goes to the nearer grid point, right of the pad} -body {
    place $pad [list [port A 94 169]]
} -result {{{A 138 170}} {{125 153 155 169} {125 169 155 187}} {{A: 0.470 0.845 um to 0.690 0.850 um, with a li1 stub}}}

test pin-stub-spacing {a stub that would come within li.3 of another net is not taken} -body {
    place [concat $pad {{locali 0 140 12 200}}] [list [port A 90 169]]
} -result {{{A 138 170}} {{125 153 155 169} {125 169 155 187}} {{A: 0.450 0.845 um to 0.690 0.850 um, with a li1 stub}}}

test pin-stub-bridge {a stub is grown straight to a net that the square does not reach} -body {
    place {{locali 67 100 117 220}} [list [port A 90 150]]
} -result {{{A 46 170}} {{29 153 67 187}} {{A: 0.450 0.750 um to 0.230 0.850 um, with a li1 stub}}}

# NO POINT
# The net is a bar between the grid columns, and the bars of another net on both sides leave no
# room for a square at 0.23 or 0.69 um.
test pin-no-point {a net with no grid point and no room for a stub fails} -body {
    catch {place {{locali 75 100 109 400} {locali 0 17 41 400} {locali 143 17 184 400}} [list [port Z 92 200]]} message
    set message
} -result {port Z has no pin grid point in its li1 net, and no li1 stub to one keeps li.3 to the other nets}

test pin-off-net {a label that lies on no li1 fails} -body {
    catch {place {{locali 29 158 117 231}} [list [port A 150 300]]} message
    set message
} -result {port A at 0.750 1.500 um lies on no li1 after compaction}

test pin-power-untouched {power labels stay where they are} -body {
    lassign [fashrink::pins::place $rails [list [dict create text VGND layer metal1 x1 46 y1 -17 x2 46 y2 17 \
        port 1 use ground class bidirectional]] $dense 184] placed
    dict get [lindex $placed 0] y1
} -result -17

cleanupTests
