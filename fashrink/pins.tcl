namespace eval fashrink::pins {}

# PINS
# Each signal port moves to the nearest point of the pin grid that lies inside its own li1 net.
# Where no such point exists, a li1 square of the minimum width is centred on the nearest point
# that can take one. The square must lie within the width of the li1 it extends, so that it adds no
# jog, and it keeps li.3 to every li1 shape it does not touch.

proc fashrink::pins::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set w [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set h [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$w >= 0 && $h >= 0 && ($w > 0 || $h > 0)}
}

proc fashrink::pins::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]
    expr {sqrt($dx * $dx + $dy * $dy)}
}

# nets of the li1 tiles, as a list of lists of rectangles
proc fashrink::pins::nets {tiles} {
    set rects {}
    foreach tile $tiles {
        if {[lindex $tile 0] in [fashrink::compact::mask_of li]} {
            lappend rects [lrange $tile 1 4]
        }
    }
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touch [lindex $rects $i] [lindex $rects $j]]} {
                set a [find $parent $i]
                set b [find $parent $j]
                lset parent $a $b
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find $parent $i] [lindex $rects $i]
    }
    dict values $groups
}

proc fashrink::pins::find {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

proc fashrink::pins::inside {rects square} {
    lassign $square x1 y1 x2 y2
    set area 0
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        set w [expr {min($x2, $rx2) - max($x1, $rx1)}]
        set h [expr {min($y2, $ry2) - max($y1, $ry1)}]
        if {$w > 0 && $h > 0} {
            incr area [expr {$w * $h}]
        }
    }
    expr {$area == ($x2 - $x1) * ($y2 - $y1)}
}

# parts of a rectangle that no rectangle of a list covers
proc fashrink::pins::subtract {rect others} {
    set pieces [list $rect]
    foreach other $others {
        lassign $other ox1 oy1 ox2 oy2
        set next {}
        foreach piece $pieces {
            lassign $piece x1 y1 x2 y2
            if {$ox2 <= $x1 || $ox1 >= $x2 || $oy2 <= $y1 || $oy1 >= $y2} {
                lappend next $piece
                continue
            }
            if {$oy1 > $y1} { lappend next [list $x1 $y1 $x2 $oy1] }
            if {$oy2 < $y2} { lappend next [list $x1 $oy2 $x2 $y2] }
            set cy1 [expr {max($y1, $oy1)}]
            set cy2 [expr {min($y2, $oy2)}]
            if {$ox1 > $x1} { lappend next [list $x1 $cy1 $ox1 $cy2] }
            if {$ox2 < $x2} { lappend next [list $ox2 $cy1 $x2 $cy2] }
        }
        set pieces $next
    }
    return $pieces
}

# a stub from the square to the net: the square grown straight out in one direction until a strip
# one unit deep across its whole far end lies inside the net, so that it joins without a jog
proc fashrink::pins::stub {net square} {
    lassign $square sx1 sy1 sx2 sy2
    set reach 400
    for {set d 0} {$d <= $reach} {incr d} {
        foreach side {right left up down} {
            switch $side {
                right { set grown [list $sx1 $sy1 [expr {$sx2 + $d}] $sy2]
                        set end [list [expr {$sx2 + $d - 1}] $sy1 [expr {$sx2 + $d}] $sy2] }
                left  { set grown [list [expr {$sx1 - $d}] $sy1 $sx2 $sy2]
                        set end [list [expr {$sx1 - $d}] $sy1 [expr {$sx1 - $d + 1}] $sy2] }
                up    { set grown [list $sx1 $sy1 $sx2 [expr {$sy2 + $d}]]
                        set end [list $sx1 [expr {$sy2 + $d - 1}] $sx2 [expr {$sy2 + $d}]] }
                down  { set grown [list $sx1 [expr {$sy1 - $d}] $sx2 $sy2]
                        set end [list $sx1 [expr {$sy1 - $d}] $sx2 [expr {$sy1 - $d + 1}]] }
            }
            if {[inside $net $end]} {
                return [list $grown]
            }
        }
    }
    return ""
}

# the rectangle between two rectangles that do not touch
proc fashrink::pins::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {min($ax2, $bx2) > max($ax1, $bx1)} {
        set x1 [expr {max($ax1, $bx1)}]
        set x2 [expr {min($ax2, $bx2)}]
    } else {
        set x1 [expr {min($ax2, $bx2)}]
        set x2 [expr {max($ax1, $bx1)}]
    }
    if {min($ay2, $by2) > max($ay1, $by1)} {
        set y1 [expr {max($ay1, $by1)}]
        set y2 [expr {min($ay2, $by2)}]
    } else {
        set y1 [expr {min($ay2, $by2)}]
        set y2 [expr {max($ay1, $by1)}]
    }
    list $x1 $y1 $x2 $y2
}

# Pieces that meet corner to corner leave a gap of no height or width, which no rectangle
# covers in subtract, so it is taken one unit deep on each side.
proc fashrink::pins::thick {rect} {
    lassign $rect x1 y1 x2 y2
    if {$x1 == $x2} {
        incr x1 -1
        incr x2
    }
    if {$y1 == $y2} {
        incr y1 -1
        incr y2
    }
    list $x1 $y1 $x2 $y2
}

# a grid point is inside the net where the net covers the four unit squares around it
proc fashrink::pins::holds {net x y} {
    foreach {dx dy} {-1 -1 0 -1 -1 0 0 0} {
        if {![inside $net [list [expr {$x + $dx}] [expr {$y + $dy}] [expr {$x + $dx + 1}] [expr {$y + $dy + 1}]]]} {
            return 0
        }
    }
    return 1
}

proc fashrink::pins::place {tiles labels target width} {
    set half 17
    set spacing 34
    set nets [nets $tiles]
    lassign [dict get $target pin_x] x0 pitch
    set rows [dict get $target pin_rows]
    set pin [dict get $target pin_layer]
    set stubs {}
    set moves {}
    set out {}
    foreach label $labels {
        set use [dict get $label use]
        if {$use in {power ground} || [dict get $label layer] ni [fashrink::compact::mask_of li]} {
            lappend out $label
            continue
        }
        set text [dict get $label text]
        dict set label layer $pin
        set lx [dict get $label x1]
        set ly [dict get $label y1]
        set net ""
        set others {}
        foreach candidate $nets {
            set found 0
            foreach rect $candidate {
                lassign $rect x1 y1 x2 y2
                if {$x1 <= $lx && $lx <= $x2 && $y1 <= $ly && $ly <= $y2} {
                    set found 1
                    break
                }
            }
            if {$found && $net eq ""} {
                set net $candidate
            } else {
                lappend others {*}$candidate
            }
        }
        if {$net eq ""} {
            error "port $text at [fashrink::um $lx] [fashrink::um $ly] um lies on no li1 after compaction"
        }
        set points {}
        for {set x $x0} {$x < $width} {incr x $pitch} {
            foreach y $rows {
                set d [expr {($x - $lx) * ($x - $lx) + ($y - $ly) * ($y - $ly)}]
                lappend points [list $d $y $x]
            }
        }
        set points [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $points]]]
        set chosen ""
        foreach point $points {
            lassign $point - y x
            if {[holds $net $x $y]} {
                set chosen [list $x $y]
                break
            }
        }
        set added {}
        if {$chosen eq ""} {
            foreach point $points {
                lassign $point - y x
                set square [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
                if {[lindex $square 0] < $half || [lindex $square 2] > $width - $half} {
                    continue
                }
                set shapes [stub $net $square]
                if {$shapes eq ""} {
                    continue
                }
                set clear 1
                foreach shape $shapes {
                    foreach other [concat $others $stubs] {
                        if {[distance $shape $other] < $spacing} {
                            set clear 0
                        }
                    }
                    # a piece of the net near the stub but not joined to it leaves a notch,
                    # unless the net fills the gap between them
                    foreach own $net {
                        if {![touch $shape $own] && [distance $shape $own] < $spacing
                                && [llength [subtract [thick [gap $shape $own]] [concat $net [list $shape]]]] > 0} {
                            set clear 0
                        }
                    }
                }
                if {$clear} {
                    set chosen [list $x $y]
                    foreach shape $shapes {
                        lappend added {*}[subtract $shape $net]
                    }
                    break
                }
            }
        }
        if {$chosen eq ""} {
            error "port $text has no pin grid point in its li1 net, and no li1 stub to one keeps li.3 to the other nets"
        }
        lassign $chosen x y
        lappend stubs {*}$added
        # a move is told from the place drawn in the source, where the label has one
        lassign [expr {[dict exists $label source] ? [dict get $label source] : [list $lx $ly]}] sx sy
        if {$x != $sx || $y != $sy || [llength $added] > 0} {
            set move "$text: [fashrink::um $sx] [fashrink::um $sy] um to [fashrink::um $x] [fashrink::um $y] um"
            if {[llength $added] > 0} {
                append move ", with a li1 stub"
            }
            lappend moves $move
        }
        dict set label x1 $x
        dict set label x2 $x
        dict set label y1 $y
        dict set label y2 $y
        lappend out $label
    }
    list $out $stubs $moves
}
