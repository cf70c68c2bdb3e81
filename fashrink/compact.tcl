namespace eval fashrink::compact {
    namespace path ::fashrink
    variable source {}
    variable target {}
    variable line_map {}
    variable constraints {}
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

proc fashrink::compact::intervals {tiles types x1 x2} {
    set pieces {}
    foreach tile $tiles {
        lassign $tile type tx1 ty1 tx2 ty2
        if {$type ni $types || $tx1 > $x1 || $tx2 < $x2 || $ty2 <= $ty1} {
            continue
        }
        lappend pieces [list $ty1 $ty2 [key $type $ty1] [key $type $ty2]]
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

proc fashrink::compact::generate {tiles labels} {
    variable source
    variable target
    set height [dict get $target height]
    set slabs [columns $tiles]
    set nslabs [llength $slabs]

    # intervals of every mask in every column
    set masks {}
    dict for {name types} $::fashrink::rules::masks {
        lappend masks $name
    }
    set column {}
    for {set i 0} {$i < $nslabs} {incr i} {
        lassign [lindex $slabs $i] x1 x2
        foreach name $masks {
            dict set column $i $name [intervals $tiles [mask_of $name] $x1 $x2]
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
        foreach tile $tiles {
            lassign $tile type x1 y1 x2 y2
            if {$type in $types} {
                set bkey [key $type $y1]
                set tkey [key $type $y2]
                set where "$type at x [um $x1]"
                need $bkey $tkey [expr {$y2 - $y1}] $name $where
                need $tkey $bkey [expr {$y1 - $y2}] $name $where
            }
        }
    }

    # area of lone rectangles
    foreach rule $::fashrink::rules::area {
        lassign $rule name value mask
        set types [mask_of $mask]
        set own {}
        foreach tile $tiles {
            if {[lindex $tile 0] in $types} {
                lappend own $tile
            }
        }
        foreach tile $own {
            lassign $tile type x1 y1 x2 y2
            set alone 1
            foreach other $own {
                lassign $other - ox1 oy1 ox2 oy2
                if {$other eq $tile} {
                    continue
                }
                if {$ox1 <= $x2 && $ox2 >= $x1 && $oy1 <= $y2 && $oy2 >= $y1} {
                    set alone 0
                    break
                }
            }
            if {$alone} {
                set least [expr {($value + $x2 - $x1 - 1) / ($x2 - $x1)}]
                need [key $type $y1] [key $type $y2] [expr {min($y2 - $y1, $least)}] $name "$type at x [um $x1]"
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

    # the cell's own coordinates keep their order
    set own {}
    foreach tile $tiles {
        lassign $tile type x1 y1 x2 y2
        if {[type_class $type] ne "template" && ![rail $type $y1 $y2]} {
            lappend own [list $y1 [key $type $y1]] [list $y2 [key $type $y2]]
        }
    }
    foreach label $labels {
        foreach y [list [dict get $label y1] [dict get $label y2]] {
            lappend own [list $y [label_key $label $y]]
        }
    }
    set own [lsort -unique -index 1 $own]
    set own [lsort -integer -index 0 [lsort -index 1 $own]]
    for {set i 1} {$i < [llength $own]} {incr i} {
        lassign [lindex $own [expr {$i - 1}]] ya ka
        lassign [lindex $own $i] yb kb
        if {$ya == $yb} {
            equal $ka $kb order "y [um $ya]"
        } else {
            need $ka $kb 0 order "y [um $ya] below y [um $yb]"
        }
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

proc fashrink::compact::label_key {label y} {
    set layer [dict get $label layer]
    set key [key $layer $y]
    if {[string match t:* $key]} {
        # a label on a well keeps its place among the cell's own shapes
        return "k:$y"
    }
    return $key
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
        k:* { return "y [um [string range $key 2 end]] of the source" }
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
proc fashrink::compact::solve {source_template target_template tiles labels} {
    variable source $source_template
    variable target $target_template
    variable line_map [line_map $source_template $target_template]
    variable constraints {}
    generate $tiles $labels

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
        if {[regexp {^(?:k|t:[a-z]+):(-?\d+)$} $node -> y] && $y >= $nwell} {
            lappend pside $node $upper
        }
    }
    lassign [graph $pside] nodes edges
    set placed [longest $nodes $edges]

    # the binding chain ends at the cell's own key with the least slack
    set binding ""
    foreach node $nodes {
        if {[string match k:* $node] && ($binding eq "" || [dict get $slack $node] < [dict get $slack $binding])} {
            set binding $node
        }
    }
    list $placed [binding_chain $binding [lindex [graph {}] 1] $low $high]
}

proc fashrink::compact::binding_chain {node edges low high} {
    if {$node eq ""} {
        return {}
    }
    concat [tight $node $edges $low 1] [tight $node $edges $high 0]
}

# the tight edges from =0 to the node (toward 1) or from the node back to =0, by the longest
# path distances of that direction
proc fashrink::compact::tight {node edges dist toward} {
    set chain {}
    set at $node
    while {$at ne "=0" && [llength $chain] <= [llength $edges]} {
        set found ""
        foreach edge $edges {
            lassign $edge from to weight
            if {!$toward} {
                lassign [list $to $from] from to
            }
            if {$to eq $at && [dict exists $dist $from] && [dict get $dist $from] + $weight == [dict get $dist $at]} {
                set found $edge
                set at $from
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
