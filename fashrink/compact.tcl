namespace eval fashrink::compact {
    namespace path ::fashrink
    variable source {}
    variable target {}
    variable line_map {}
    variable constraints {}
    variable relations {}
    variable parent {}
    variable tile_keys {}
    variable command_keys {}
    variable label_keys {}
    variable loose {}
    variable roles {}
}

# TEMPLATE LINES
# The named y coordinates of a template. A shape on a template layer that sits on one of them
# moves to the same line of the target template.
proc fashrink::compact::lines {template} {
    set height [dict get $template height]
    set li [expr {[dict get $template li1_rail] / 2}]
    set m1 [expr {[dict get $template met1_rail] / 2}]
    set over [dict get $template implant_overhang]
    dict create \
        vgnd 0 vpwr $height \
        li_low_bottom [expr {-$li}] li_low_top $li \
        li_high_bottom [expr {$height - $li}] li_high_top [expr {$height + $li}] \
        m1_low_bottom [expr {-$m1}] m1_low_top $m1 \
        m1_high_bottom [expr {$height - $m1}] m1_high_top [expr {$height + $m1}] \
        nwell [dict get $template nwell_y] \
        nsdm_top [dict get $template nsdm_top] \
        psdm_bottom [dict get $template psdm_bottom] \
        over_low [expr {-$over}] over_low_inner $over \
        over_high_inner [expr {$height - $over}] over_high [expr {$height + $over}]
}

proc fashrink::compact::line_map {source target} {
    set from [lines $source]
    set to [lines $target]
    set map {}
    dict for {name y} $from {
        set dense [dict get $to $name]
        if {[dict exists $map $y] && [dict get $map $y] != $dense} {
            error "template [dict get $source name] puts two lines that part in [dict get $target name] at y = $y"
        }
        dict set map $y $dense
    }
    return $map
}

proc fashrink::compact::type_class {type} {
    if {$type in $::fashrink::rules::template_types} {
        return template
    }
    if {$type in {locali viali ndiffc pdiffc polycont nsubdiffcont psubdiffcont}} {
        return li
    }
    if {$type in {metal1 via1}} {
        return met1
    }
    return plain
}

# KEYS
# Each edge becomes a key: "=V" for a coordinate fixed at V in the target, "k:Y" for the cell's own
# coordinate Y, which keeps its order among the others, and "t:TYPE:Y" for a template layer's
# coordinate, which only the rules place.
proc fashrink::compact::clamp {value low high} {
    expr {$value < $low ? $low : ($value > $high ? $high : $value)}
}

proc fashrink::compact::zone {y half source_half} {
    variable source
    variable target
    set height [dict get $source height]
    set dense [dict get $target height]
    if {$y >= -$source_half && $y <= $source_half} {
        if {abs($y) == $source_half} {
            return [expr {$y < 0 ? -$half : $half}]
        }
        return [clamp $y -$half $half]
    }
    if {$y >= $height - $source_half && $y <= $height + $source_half} {
        set offset [expr {$y - $height}]
        if {abs($offset) == $source_half} {
            return [expr {$dense + ($offset < 0 ? -$half : $half)}]
        }
        return [expr {$dense + [clamp $offset -$half $half]}]
    }
    return ""
}

proc fashrink::compact::key {type y} {
    variable source
    variable target
    variable line_map
    switch [type_class $type] {
        template {
            if {[dict exists $line_map $y]} {
                return "=[dict get $line_map $y]"
            }
            return "t:$type:$y"
        }
        li {
            set fixed [zone $y [expr {[dict get $target li1_rail] / 2}] [expr {[dict get $source li1_rail] / 2}]]
        }
        met1 {
            set fixed [zone $y [expr {[dict get $target met1_rail] / 2}] [expr {[dict get $source met1_rail] / 2}]]
        }
        default {
            set fixed ""
            if {$y == 0} {
                set fixed 0
            } elseif {$y == [dict get $source height]} {
                set fixed [dict get $target height]
            }
        }
    }
    if {$fixed ne ""} {
        return "=$fixed"
    }
    return "k:$y"
}

# CONSTRAINTS
# Each constraint reads y(to) - y(from) >= weight. Only the largest weight of a pair is kept.
proc fashrink::compact::need {from to weight rule where} {
    variable constraints
    if {$from eq $to} {
        if {$weight > 0} {
            error "$rule asks for $weight between an edge and itself at $where"
        }
        return
    }
    set pair [list $from $to]
    if {![dict exists $constraints $pair] || [lindex [dict get $constraints $pair] 0] < $weight} {
        dict set constraints $pair [list $weight $rule $where]
    }
}

proc fashrink::compact::equal {a b rule where} {
    need $a $b 0 $rule $where
    need $b $a 0 $rule $where
}

proc fashrink::compact::mask_of {name} {
    dict get $::fashrink::rules::masks $name
}

# SLABS
# The cell is cut into columns at every x where a shape starts or ends. In each column a mask is a
# list of intervals {bottom top bottom_key top_key}, merged where tiles touch or overlap.
proc fashrink::compact::columns {tiles} {
    set xs {}
    foreach tile $tiles {
        lassign $tile type x1 y1 x2 y2
        lappend xs $x1 $x2
    }
    set xs [lsort -integer -unique $xs]
    set slabs {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        lappend slabs [list [lindex $xs $i] [lindex $xs [expr {$i + 1}]]]
    }
    return $slabs
}

proc fashrink::compact::intervals {indices x1 x2} {
    variable tiles
    variable tile_keys
    set pieces {}
    foreach index $indices {
        lassign [lindex $tiles $index] type tx1 ty1 tx2 ty2
        if {$tx1 > $x1 || $tx2 < $x2 || $ty2 <= $ty1} {
            continue
        }
        lappend pieces [list $ty1 $ty2 {*}[lindex $tile_keys $index]]
    }
    set merged {}
    foreach piece [lsort -integer -index 0 $pieces] {
        lassign $piece b t bkey tkey
        if {[llength $merged] > 0} {
            lassign [lindex $merged end] mb mt mbkey mtkey
            if {$b <= $mt} {
                if {$b == $mb && $bkey ne $mbkey} {
                    equal $bkey $mbkey join "y [um $b]"
                }
                if {$t > $mt} {
                    lset merged end [list $mb $t $mbkey $tkey]
                } elseif {$t == $mt && $tkey ne $mtkey} {
                    equal $tkey $mtkey join "y [um $t]"
                }
                continue
            }
        }
        lappend merged [list $b $t $bkey $tkey]
    }
    return $merged
}

proc fashrink::compact::root {value} {
    # least integer r with r * r >= value
    set r [expr {int(sqrt($value))}]
    while {$r * $r < $value} {
        incr r
    }
    while {$r > 0 && ($r - 1) * ($r - 1) >= $value} {
        incr r -1
    }
    return $r
}

# LAYERS
# Masks of the rule table that hold a type; a type of no mask is a layer of its own.
proc fashrink::compact::masks_holding {type} {
    set found {}
    dict for {mask types} $::fashrink::rules::masks {
        if {$type in $types} {
            lappend found $mask
        }
    }
    if {[llength $found] == 0} {
        lappend found =$type
    }
    return $found
}

proc fashrink::compact::shares {a b} {
    foreach mask [masks_holding $a] {
        if {$mask in [masks_holding $b]} {
            return 1
        }
    }
    return 0
}

# The largest spacing or enclosure rule between masks that hold two types, 0 where they share a
# mask that no such rule covers, and -1 where they are unrelated. Each type is taken on its own,
# so a contact relates to each of its layers but does not relate those layers to each other.
proc fashrink::compact::relation {a b} {
    variable relations
    if {[dict exists $relations $a $b]} {
        return [dict get $relations $a $b]
    }
    set best [expr {[shares $a $b] ? 0 : -1}]
    set of_a [masks_holding $a]
    set of_b [masks_holding $b]
    foreach rule [concat $::fashrink::rules::spacing $::fashrink::rules::enclosure] {
        lassign $rule - value m1 m2
        if {($m1 in $of_a && $m2 in $of_b) || ($m2 in $of_a && $m1 in $of_b)} {
            set best [expr {max($best, $value)}]
        }
    }
    dict set relations $a $b $best
    return $best
}

# SHAPE VARIABLES
# Every edge of the cell's own tiles, paints and labels is a node. Equal y's share one variable
# where tiles of one mask touch, where a paint's edge runs along tiles of its own mask, and
# where a label is a point. Fixed and template edges keep their keys from key.
proc fashrink::compact::find {node} {
    variable parent
    set root $node
    while {[dict get $parent $root] ne $root} {
        set root [dict get $parent $root]
    }
    while {$node ne $root} {
        set next [dict get $parent $node]
        dict set parent $node $root
        set node $next
    }
    return $root
}

proc fashrink::compact::unite {a b} {
    set ra [find $a]
    set rb [find $b]
    if {$ra ne $rb} {
        variable parent
        dict set parent $ra $rb
    }
}

proc fashrink::compact::node {name type y {well 0}} {
    variable parent
    variable base
    set fixed [key $type $y]
    if {[string match k:* $fixed] || ($well && [string match t:* $fixed])} {
        dict set parent $name $name
        set fixed ""
    }
    dict set base $name $fixed
}

# two nodes of equal y become one variable, or an equality where one of them is fixed
proc fashrink::compact::link {a b} {
    variable base
    variable ties
    if {[dict get $base $a] eq "" && [dict get $base $b] eq ""} {
        unite $a $b
    } else {
        lappend ties $a $b
    }
}

proc fashrink::compact::assign {tiles commands labels} {
    variable parent {}
    variable base {}
    variable ties {}
    variable tile_keys {}
    variable command_keys {}
    variable label_keys {}
    set count [llength $tiles]
    set own {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $tiles $i] type x1 y1 x2 y2
        node t$i:0 $type $y1
        node t$i:1 $type $y2
        if {[type_class $type] ne "template"} {
            lappend own $i
        }
    }

    # tiles of one shape
    foreach i $own {
        set a [lindex $tiles $i]
        foreach j $own {
            if {$j <= $i} {
                continue
            }
            set b [lindex $tiles $j]
            if {![shares [lindex $a 0] [lindex $b 0]] || ![fashrink::pins::touch [lrange $a 1 4] [lrange $b 1 4]]} {
                continue
            }
            foreach ea {0 1} ya [list [lindex $a 2] [lindex $a 4]] {
                foreach eb {0 1} yb [list [lindex $b 2] [lindex $b 4]] {
                    if {$ya == $yb} {
                        link t$i:$ea t$j:$eb
                    }
                }
            }
        }
    }

    # paints and erases along the tiles they drew; an edge that meets none is kept in order with
    # the tiles of its layer in its x range
    set along {}
    set heights {}
    set index 0
    foreach command $commands {
        if {[dict get $command kind] eq "label"} {
            incr index
            continue
        }
        set layer [dict get $command layer]
        lassign [dict get $command box] x1 y1 x2 y2
        foreach e {0 1} y [list $y1 $y2] {
            set name c$index:$e
            node $name $layer $y
            if {[dict get $base $name] ne ""} {
                continue
            }
            set tiles_along {}
            foreach i $own {
                lassign [lindex $tiles $i] type tx1 ty1 tx2 ty2
                if {min($x2, $tx2) <= max($x1, $tx1) || ![shares $layer $type]} {
                    continue
                }
                if {$ty1 == $y} {
                    link $name t$i:0
                } elseif {$ty2 == $y} {
                    link $name t$i:1
                }
                lappend tiles_along $i
            }
            lappend along $name $y $tiles_along
        }
        if {[dict get $base c$index:0] eq "" || [dict get $base c$index:1] eq ""} {
            lappend heights c$index:0 c$index:1
        }
        incr index
    }

    # labels
    set index 0
    foreach label $labels {
        set layer [dict get $label layer]
        node l$index:0 $layer [dict get $label y1] 1
        node l$index:1 $layer [dict get $label y2] 1
        if {[dict get $label y1] == [dict get $label y2]} {
            link l$index:0 l$index:1
        } else {
            lappend heights l$index:0 l$index:1
        }
        incr index
    }

    # each variable is named after its source y and the first node of its class
    set names {}
    dict for {name fixed} $base {
        if {$fixed ne ""} {
            continue
        }
        set root [find $name]
        if {![dict exists $names $root]} {
            regexp {^([a-z])(\d+):(\d)$} $name -> kind number end
            switch $kind {
                t { set y [lindex $tiles $number [expr {$end ? 4 : 2}]] }
                c { set y [lindex [dict get [lindex $commands $number] box] [expr {$end ? 3 : 1}]] }
                l { set y [dict get [lindex $labels $number] [expr {$end ? "y2" : "y1"}]] }
            }
            dict set names $root "k:$y:$kind$number"
        }
    }
    set keys {}
    dict for {name fixed} $base {
        dict set keys $name [expr {$fixed ne "" ? $fixed : [dict get $names [find $name]]}]
    }
    for {set i 0} {$i < $count} {incr i} {
        lappend tile_keys [list [dict get $keys t$i:0] [dict get $keys t$i:1]]
    }
    for {set c 0} {$c < [llength $commands]} {incr c} {
        if {[dict exists $keys c$c:0]} {
            lappend command_keys [list [dict get $keys c$c:0] [dict get $keys c$c:1]]
        } else {
            lappend command_keys {}
        }
    }
    for {set l 0} {$l < [llength $labels]} {incr l} {
        lappend label_keys [list [dict get $keys l$l:0] [dict get $keys l$l:1]]
    }
    foreach {a b} $ties {
        equal [dict get $keys $a] [dict get $keys $b] join "y of [describe [dict get $keys $a]]"
    }
    foreach {bottom top} $heights {
        need [dict get $keys $bottom] [dict get $keys $top] 0 height "a box of the source"
    }
    foreach key [lsort -unique [dict values $keys]] {
        if {[string match k:* $key]} {
            need =0 $key -1000000 row "inside the row"
        }
    }
    variable loose {}
    foreach {name y indices} $along {
        set key [dict get $keys $name]
        if {![string match k:*:c* $key]} {
            continue
        }
        dict set loose $key [string index $name end]
        foreach i $indices {
            lassign [lindex $tiles $i] type x1 y1 x2 y2
            foreach tkey [lindex $tile_keys $i] ty [list $y1 $y2] {
                order $key $y $tkey $ty "(a box edge of the source along $type at x [um $x1])"
            }
        }
    }
}

# the tiles of a label's own layer that lie under it in x
proc fashrink::compact::under {label} {
    variable tiles
    set layer [dict get $label layer]
    set lx1 [dict get $label x1]
    set lx2 [dict get $label x2]
    set found {}
    for {set i 0} {$i < [llength $tiles]} {incr i} {
        lassign [lindex $tiles $i] type x1 y1 x2 y2
        if {$x1 <= $lx2 && $x2 >= $lx1 && ($type eq $layer || [shares $type $layer])} {
            lappend found $i
        }
    }
    return $found
}

# two edges of related shapes keep their source order; a label keeps a gap it had, because
# Magic may move a label that lies on the edge of its layer to the other side
proc fashrink::compact::order {ka ya kb yb where {gap 0}} {
    if {$ka eq $kb || ([string index $ka 0] eq "=" && [string index $kb 0] eq "=")} {
        return
    }
    if {$ya < $yb} {
        need $ka $kb $gap order "y [um $ya] below y [um $yb] $where"
    } elseif {$ya > $yb} {
        need $kb $ka $gap order "y [um $yb] below y [um $ya] $where"
    } else {
        equal $ka $kb order "y [um $ya] $where"
    }
}

proc fashrink::compact::generate {cell_tiles labels commands} {
    variable source
    variable target
    variable tiles $cell_tiles
    variable tile_keys
    variable label_keys
    assign $tiles $commands $labels
    set height [dict get $target height]
    set slabs [columns $tiles]
    set nslabs [llength $slabs]

    # intervals of every mask in every column
    set masks {}
    set members {}
    dict for {name types} $::fashrink::rules::masks {
        lappend masks $name
        set indices {}
        for {set i 0} {$i < [llength $tiles]} {incr i} {
            if {[lindex $tiles $i 0] in $types} {
                lappend indices $i
            }
        }
        dict set members $name $indices
    }
    set column {}
    variable roles {}
    for {set i 0} {$i < $nslabs} {incr i} {
        lassign [lindex $slabs $i] x1 x2
        foreach name $masks {
            set found [intervals [dict get $members $name] $x1 $x2]
            dict set column $i $name $found
            foreach interval $found {
                dict set roles [lindex $interval 2] bottom 1
                dict set roles [lindex $interval 3] top 1
            }
        }
    }
    set widths {}
    foreach rule $::fashrink::rules::width {
        lassign $rule name value mask
        dict set widths $mask $value
    }

    # widths, and overlaps of a mask across neighbouring columns, which keep a polygon in one piece;
    # an interval is the whole height of its polygon in that column, so it always needs the width
    foreach rule $::fashrink::rules::width {
        lassign $rule name value mask
        for {set i 0} {$i < $nslabs} {incr i} {
            set where "x [um [lindex $slabs $i 0]]"
            foreach interval [dict get $column $i $mask] {
                lassign $interval b t bkey tkey
                need $bkey $tkey $value $name "$mask at $where"
            }
        }
    }
    for {set i 0} {$i < $nslabs - 1} {incr i} {
        set j [expr {$i + 1}]
        if {[lindex $slabs $i 1] != [lindex $slabs $j 0]} {
            continue
        }
        foreach mask $masks {
            set least [expr {[dict exists $widths $mask] ? [dict get $widths $mask] : 1}]
            foreach a [dict get $column $i $mask] {
                lassign $a ab at abkey atkey
                foreach c [dict get $column $j $mask] {
                    lassign $c cb ct cbkey ctkey
                    set overlap [expr {min($at, $ct) - max($ab, $cb)}]
                    if {$overlap <= 0} {
                        continue
                    }
                    set top [expr {$at < $ct ? $atkey : $ctkey}]
                    set bottom [expr {$ab > $cb ? $abkey : $cbkey}]
                    need $bottom $top [expr {min($overlap, $least)}] overlap \
                        "$mask at x [um [lindex $slabs $j 0]]"
                }
            }
        }
    }

    # spacing in one column and, where two columns are closer than the rule, at their corners
    foreach rule $::fashrink::rules::spacing {
        lassign $rule name value m1 m2
        for {set i 0} {$i < $nslabs} {incr i} {
            for {set j $i} {$j < $nslabs} {incr j} {
                set gap [expr {$j == $i ? 0 : [lindex $slabs $j 0] - [lindex $slabs $i 1]}]
                if {$j > $i && $gap >= $value} {
                    break
                }
                set least [expr {$gap == 0 ? $value : [root [expr {$value * $value - $gap * $gap}]]}]
                set where "x [um [lindex $slabs $i 0]]"
                if {$j > $i} {
                    append where " and [um [lindex $slabs $j 0]]"
                }
                foreach {p q} [list $m1 $m2 $m2 $m1] {
                    foreach a [dict get $column $i $p] {
                        lassign $a ab at abkey atkey
                        foreach c [dict get $column $j $q] {
                            lassign $c cb ct cbkey ctkey
                            if {$at <= $cb} {
                                need $atkey $cbkey [expr {min($cb - $at, $least)}] $name "$p below $q at $where"
                            } elseif {$ct <= $ab} {
                                need $ctkey $abkey [expr {min($ab - $ct, $least)}] $name "$q below $p at $where"
                            }
                        }
                    }
                    if {$m1 eq $m2} {
                        break
                    }
                }
            }
        }
    }

    # enclosure
    foreach rule $::fashrink::rules::enclosure {
        lassign $rule name value inner outer mode
        for {set i 0} {$i < $nslabs} {incr i} {
            set where "x [um [lindex $slabs $i 0]]"
            foreach a [dict get $column $i $inner] {
                lassign $a ab at abkey atkey
                foreach c [dict get $column $i $outer] {
                    lassign $c cb ct cbkey ctkey
                    if {$cb <= $ab && $at <= $ct} {
                        set below $value
                        set above $value
                        if {$mode eq "side"} {
                            set below [expr {min($ab - $cb, $value)}]
                            set above [expr {min($ct - $at, $value)}]
                        }
                        need $cbkey $abkey $below $name "$outer below $inner at $where"
                        need $atkey $ctkey $above $name "$outer above $inner at $where"
                    }
                }
            }
        }
    }

    # fixed heights
    foreach rule $::fashrink::rules::fixed {
        lassign $rule name types
        for {set i 0} {$i < [llength $tiles]} {incr i} {
            lassign [lindex $tiles $i] type x1 y1 x2 y2
            if {$type in $types} {
                lassign [lindex $tile_keys $i] bkey tkey
                set where "$type at x [um $x1]"
                need $bkey $tkey [expr {$y2 - $y1}] $name $where
                need $tkey $bkey [expr {$y1 - $y2}] $name $where
            }
        }
    }

    # area of lone rectangles
    foreach rule $::fashrink::rules::area {
        lassign $rule name value mask
        set own [dict get $members $mask]
        foreach i $own {
            lassign [lindex $tiles $i] type x1 y1 x2 y2
            set alone 1
            foreach j $own {
                lassign [lindex $tiles $j] - ox1 oy1 ox2 oy2
                if {$j == $i} {
                    continue
                }
                if {$ox1 <= $x2 && $ox2 >= $x1 && $oy1 <= $y2 && $oy2 >= $y1} {
                    set alone 0
                    break
                }
            }
            if {$alone} {
                set least [expr {($value + $x2 - $x1 - 1) / ($x2 - $x1)}]
                lassign [lindex $tile_keys $i] bkey tkey
                need $bkey $tkey [expr {min($y2 - $y1, $least)}] $name "$type at x [um $x1]"
            }
        }
    }

    # row edges, which the flipped rows above and below share
    foreach rule $::fashrink::rules::edge {
        lassign $rule name value mask
        for {set i 0} {$i < $nslabs} {incr i} {
            set where "x [um [lindex $slabs $i 0]]"
            foreach a [dict get $column $i $mask] {
                lassign $a ab at abkey atkey
                if {[string index $abkey 0] ne "="} {
                    need =0 $abkey $value $name "$mask above the VGND edge at $where"
                }
                if {[string index $atkey 0] ne "="} {
                    need $atkey =$height $value $name "$mask below the VPWR edge at $where"
                }
            }
        }
    }

    # related shapes keep their order: on one layer or two that a rule joins, with x extents
    # that overlap or lie closer than the largest rule between them
    set own {}
    for {set i 0} {$i < [llength $tiles]} {incr i} {
        lassign [lindex $tiles $i] type x1 y1 x2 y2
        if {[type_class $type] ne "template" && ![rail $type $y1 $y2]} {
            lappend own $i
        }
    }
    foreach i $own {
        lassign [lindex $tiles $i] ta ax1 ay1 ax2 ay2
        lassign [lindex $tile_keys $i] ak1 ak2
        foreach j $own {
            if {$j <= $i} {
                continue
            }
            lassign [lindex $tiles $j] tb bx1 by1 bx2 by2
            set distance [relation $ta $tb]
            if {$distance < 0} {
                continue
            }
            set gap [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            if {$gap > 0 && $gap >= $distance} {
                continue
            }
            lassign [lindex $tile_keys $j] bk1 bk2
            set where "($ta at x [um $ax1], $tb at x [um $bx1])"
            foreach ka [list $ak1 $ak2] ya [list $ay1 $ay2] {
                foreach kb [list $bk1 $bk2] yb [list $by1 $by2] {
                    order $ka $ya $kb $yb $where
                }
            }
        }
    }

    # a label keeps its order with the shapes of its own layer under it, wells included
    set index 0
    foreach label $labels {
        set where "(label [dict get $label text] on [dict get $label layer])"
        lassign [lindex $label_keys $index] lk1 lk2
        foreach i [under $label] {
            lassign [lindex $tiles $i] type x1 y1 x2 y2
            lassign [lindex $tile_keys $i] bkey tkey
            foreach ka [list $lk1 $lk2] ya [list [dict get $label y1] [dict get $label y2]] {
                foreach kb [list $bkey $tkey] yb [list $y1 $y2] {
                    order $ka $ya $kb $yb $where 1
                }
            }
        }
        incr index
    }
}

# a rail tile lies wholly in the rail of its layer; its edges are fixed, and they stay out of the
# order, which would otherwise hold every shape below the rail's inner edge
proc fashrink::compact::rail {type y1 y2} {
    variable source
    switch [type_class $type] {
        li { set half [expr {[dict get $source li1_rail] / 2}] }
        met1 { set half [expr {[dict get $source met1_rail] / 2}] }
        default { return 0 }
    }
    set height [dict get $source height]
    expr {($y1 >= -$half && $y2 <= $half) || ($y1 >= $height - $half && $y2 <= $height + $half)}
}

# LONGEST PATHS
# Bellman-Ford from the fixed node "=0". Fixed keys "=V" are tied to it, the cell's own keys lie
# within the row and template keys within the implant overhang.
proc fashrink::compact::graph {extra} {
    variable constraints
    variable target
    set height [dict get $target height]
    set over [dict get $target implant_overhang]
    set edges {}
    set nodes [dict create =0 0]
    dict for {pair value} $constraints {
        lassign $pair from to
        dict set nodes $from 0
        dict set nodes $to 0
        lappend edges [list $from $to {*}$value]
    }
    foreach node [dict keys $nodes] {
        switch -glob -- $node {
            =0 {}
            =* {
                set value [string range $node 1 end]
                lappend edges [list =0 $node $value fixed "y [um $value]"] \
                    [list $node =0 [expr {-$value}] fixed "y [um $value]"]
            }
            k:* {
                lappend edges [list =0 $node 0 row "inside the row"] \
                    [list $node =0 [expr {-$height}] row "inside the row"]
            }
            t:* {
                lappend edges [list =0 $node [expr {-$over}] row "inside the overhang"] \
                    [list $node =0 [expr {-$height - $over}] row "inside the overhang"]
            }
        }
    }
    foreach {node value} $extra {
        lappend edges [list =0 $node $value placed "y [um $value]"] \
            [list $node =0 [expr {-$value}] placed "y [um $value]"]
    }
    list [dict keys $nodes] $edges
}

# longest path from =0 along the edges, or along the reversed edges for the upper bounds;
# a positive cycle means the cell does not fit, and the error names the chain
proc fashrink::compact::longest {nodes edges {reverse 0}} {
    set dist [dict create =0 0]
    set via {}
    set count [llength $nodes]
    for {set pass 0} {$pass <= $count} {incr pass} {
        set changed ""
        foreach edge $edges {
            lassign $edge from to weight
            if {$reverse} {
                lassign [list $to $from] from to
            }
            if {![dict exists $dist $from]} {
                continue
            }
            set value [expr {[dict get $dist $from] + $weight}]
            if {![dict exists $dist $to] || $value > [dict get $dist $to]} {
                dict set dist $to $value
                dict set via $to $edge
                set changed $to
            }
        }
        if {$changed eq ""} {
            return $dist
        }
    }
    error [list overflow [cycle $changed $via $count $reverse]]
}

proc fashrink::compact::cycle {node via count reverse} {
    for {set i 0} {$i < $count} {incr i} {
        set edge [dict get $via $node]
        set node [lindex $edge [expr {$reverse ? 1 : 0}]]
    }
    set start $node
    set chain {}
    while 1 {
        set edge [dict get $via $node]
        set chain [linsert $chain 0 $edge]
        set node [lindex $edge [expr {$reverse ? 1 : 0}]]
        if {$node eq $start} {
            break
        }
    }
    # start the chain at the VGND edge where it passes there
    for {set i 0} {$i < [llength $chain]} {incr i} {
        if {[lindex $chain $i 0] eq "=0"} {
            set chain [concat [lrange $chain $i end] [lrange $chain 0 [expr {$i - 1}]]]
            break
        }
    }
    return $chain
}

proc fashrink::compact::describe {key} {
    switch -glob -- $key {
        =* { return "fixed y [um [string range $key 1 end]]" }
        k:* {
            lassign [split $key :] - y
            return "y [um $y] of the source"
        }
        t:* {
            lassign [split $key :] - type y
            return "$type edge at y [um $y] of the source"
        }
    }
    return $key
}

proc fashrink::compact::chain_text {chain} {
    set total 0
    set lines {}
    foreach edge $chain {
        lassign $edge from to weight rule where
        incr total $weight
        lappend lines "  [format %-12s $rule] [format %7s [um $weight]] um  [describe $from] to [describe $to] ($where)"
    }
    list $total [join $lines \n]
}

# SOLVE
# Returns a dict from key to its y in the target row. The p side (source y at or above the
# source nwell edge) is placed high, everything else at its lowest legal place.
proc fashrink::compact::solve {source_template target_template tiles labels commands} {
    variable source $source_template
    variable target $target_template
    variable line_map [line_map $source_template $target_template]
    variable constraints {}
    generate $tiles $labels $commands

    lassign [graph {}] nodes edges
    set low [longest $nodes $edges]
    set high [longest $nodes $edges 1]
    set pside {}
    set nwell [dict get $source nwell_y]
    set slack {}
    foreach node $nodes {
        set lower [dict get $low $node]
        set upper [expr {-[dict get $high $node]}]
        dict set slack $node [expr {$upper - $lower}]
        if {[regexp {^(?:k|t:[a-z]+):(-?\d+)(?::|$)} $node -> y] && $y >= $nwell} {
            lappend pside $node $upper
        }
    }
    lassign [graph $pside] nodes edges
    set placed [longest $nodes $edges]
    lassign [trimmed $nwell] rise fall
    set placed [trim $placed $rise 1]
    set placed [trim $placed $fall 0]
    set placed [cover $placed]
    set placed [place_labels $placed $labels]

    # the binding chain ends at the cell's own key with the least slack
    set binding ""
    foreach node $nodes {
        if {[string match k:* $node] && ($binding eq "" || [dict get $slack $node] < [dict get $slack $binding])} {
            set binding $node
        }
    }
    list $placed [binding_chain $binding [lindex [graph {}] 1] $low $high]
}

# FINISHING
# Placed low, the bottom of an n side shape would reach down to whatever stops it, and placed
# high, the top of a p side shape would reach up. So a key that bounds shapes only from below
# on the n side, or only from above on the p side, in the columns of any mask, moves back as far
# as the placed shapes allow. Labels and box edges that meet no tile move freely meanwhile and
# are placed last.
proc fashrink::compact::trimmed {nwell} {
    variable roles
    variable loose
    set free [dict merge $loose [label_free]]
    set rise $free
    set fall $free
    dict for {key kinds} $roles {
        if {![regexp {^k:(-?\d+):t} $key -> y]} {
            continue
        }
        set kinds [dict keys $kinds]
        if {$y < $nwell && $kinds eq "bottom"} {
            dict set rise $key 1
        } elseif {$y >= $nwell && $kinds eq "top"} {
            dict set fall $key 1
        }
    }
    list $rise $fall
}

# the labels' own keys, which are not fixed
proc fashrink::compact::label_free {} {
    variable label_keys
    set free {}
    foreach keys $label_keys {
        foreach key $keys {
            if {[string match k:* $key]} {
                dict set free $key 1
            }
        }
    }
    return $free
}

# the free keys at their highest (up) or lowest legal place, with every other key held
proc fashrink::compact::trim {placed free up} {
    set pins {}
    dict for {node value} $placed {
        if {[string index $node 0] ne "=" && ![dict exists $free $node]} {
            lappend pins $node $value
        }
    }
    lassign [graph $pins] nodes edges
    set dist [longest $nodes $edges $up]
    dict for {node -} $free {
        if {[dict exists $dist $node]} {
            dict set placed $node [expr {$up ? -[dict get $dist $node] : [dict get $dist $node]}]
        }
    }
    return $placed
}

# A box edge that meets no tile covers as much as it can, so that the boxes draw the tiles.
proc fashrink::compact::cover {placed} {
    variable loose
    set bottoms {}
    set tops {}
    dict for {key end} $loose {
        if {$end == 0} {
            dict set bottoms $key 1
        } else {
            dict set tops $key 1
        }
    }
    set placed [trim $placed $bottoms 0]
    trim $placed $tops 1
}

# A label goes to its place in the source mapped into the tile of its layer under it, within the
# range that the placed shapes leave it.
proc fashrink::compact::place_labels {placed labels} {
    variable tiles
    variable tile_keys
    variable label_keys
    set free [label_free]
    if {[dict size $free] == 0} {
        return $placed
    }
    set low [trim $placed $free 0]
    set high [trim $placed $free 1]
    set index 0
    foreach label $labels {
        set previous ""
        foreach key [lindex $label_keys $index] y [list [dict get $label y1] [dict get $label y2]] {
            if {![dict exists $free $key]} {
                continue
            }
            set target [dict get $low $key]
            foreach i [under $label] {
                lassign [lindex $tiles $i] type x1 y1 x2 y2
                if {$y < $y1 || $y > $y2 || $y2 == $y1} {
                    continue
                }
                lassign [lindex $tile_keys $i] bkey tkey
                set ny1 [dict get $placed $bkey]
                set ny2 [dict get $placed $tkey]
                set target [expr {$ny1 + round(double($y - $y1) * ($ny2 - $ny1) / ($y2 - $y1))}]
                break
            }
            set value [clamp $target [dict get $low $key] [dict get $high $key]]
            if {$previous ne "" && $value < $previous} {
                set value $previous
            }
            dict set placed $key $value
            set previous $value
        }
        incr index
    }
    return $placed
}

proc fashrink::compact::binding_chain {node edges low high} {
    if {$node eq ""} {
        return {}
    }
    set chain {}
    foreach edge [concat [tight $node $edges $low 1] [tight $node $edges $high 0]] {
        if {$edge ni $chain} {
            lappend chain $edge
        }
    }
    return $chain
}

# the mapped y of an edge of a tile, command or label, by its index and end (0 bottom, 1 top)
proc fashrink::compact::mapped {placed kind index end} {
    variable tile_keys
    variable command_keys
    variable label_keys
    set key [lindex [set ${kind}_keys] $index $end]
    if {[string index $key 0] eq "="} {
        return [string range $key 1 end]
    }
    dict get $placed $key
}

# the tight edges from =0 to the node (toward 1) or from the node back to =0, by the longest
# path distances of that direction; a fixed height is tight both ways, so no node is visited twice
proc fashrink::compact::tight {node edges dist toward} {
    set chain {}
    set at $node
    set visited [list $node]
    while {$at ne "=0"} {
        set found ""
        foreach edge $edges {
            lassign $edge from to weight
            if {!$toward} {
                lassign [list $to $from] from to
            }
            if {$to eq $at && $from ni $visited && [dict exists $dist $from]
                    && [dict get $dist $from] + $weight == [dict get $dist $at]} {
                set found $edge
                set at $from
                lappend visited $from
                break
            }
        }
        if {$found eq ""} {
            break
        }
        if {$toward} {
            set chain [linsert $chain 0 $found]
        } else {
            lappend chain $found
        }
    }
    return $chain
}
