package require tcltest 2.5
package require json
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]
source [file join $root fashrink fashrink.tcl]

# signoff reads a configuration's paths from the project root, so the views go under build/
set name compact_cases
set folder $root/build/cases/$name
set report $root/build/signoff/$name/report.json

# CASES
# inv_1 with its input pad drawn as two boxes that abut at 1.05 um, with its VPB label drawn at
# 2.0 um inside the nwell, and with a 0.51 um nfet, which puts its poly pad one unit under the pin
# row at 0.85 um in the dense row, so that its pin stub meets the poly contact corner to corner
source [file join $root tests cases inv_variants.tcl]

# dense cell, script (from the root, without extension) and settings put before the script; the
# CDL is tests/cases/CELL.cdl where it exists, or else the script's
set cases {
    strap_over_pdiff    tests/cases/strap_over_pdiff    {}
    strap_beside_column tests/cases/strap_beside_column {}
    li_pair             tests/cases/li_pair             {gap 33}
    li_pair_wide        tests/cases/li_pair             {gap 34}
    poly_diff           tests/cases/poly_diff           {}
    strap_contact       tests/cases/strap_contact       {}
    level_strap         tests/cases/level_strap         {}
    labels              tests/cases/labels              {}
    tap_1               cells/tap_1/tap_1               {}
}
foreach cell {split_pad vpb_low nfet_051} {
    lappend cases inv_$cell tests/cases/inv_variant [list change [set $cell]]
}

# a source made of settings and a case script, retargeted into the dense folder
proc retarget {cell case settings} {
    set work [scratch]
    case_source $work/$cell.tcl $case $settings
    set log $::folder/log/$cell.retarget.log
    with_env [list FR_SOURCE $work/$cell.tcl FR_TEMPLATE_NAME fr238 FR_DENSE $::folder/dense/$cell.tcl \
        FR_CELL fr238__$cell] {
        lassign [run $::root/scripts/magic_batch $::root/magic/retarget.tcl $log] status errors
    }
    file delete -force $work
    # magic_batch shows the end of the log, which may cut off the refusal's first line
    if {$status != 0 && [file exists $log] && [regexp -line {^fashrink: .*$} [read_file $log] line]} {
        set errors $line
    }
    list $status $errors
}

proc build {cell} {
    with_env [list FR_TEMPLATE $::root/templates/fr238.tcl FR_SCRIPT $::folder/dense/$cell.tcl \
        FR_CELL fr238__$cell FR_OUT $::folder] {
        run $::root/scripts/magic_batch $::root/magic/build_cell.tcl $::folder/log/$cell.build.log
    }
}

# the case's CDL under the cell's own name, prefixed as the Makefile does
proc schematic {cell cdl} {
    set text [read_file $cdl]
    set base [file rootname [file tail $cdl]]
    regsub -all -line "^(\[.\]subckt|\[.\]ends)(\[ \t\]+)$base\\M" $text "\\1\\2$cell" text
    write_file $::folder/cdl/$cell.cdl $text
    run [info nameofexecutable] $::root/scripts/prefix.tcl fr238 $cell $::folder/cdl/$cell.cdl \
        $::folder/cdl/fr238__$cell.cdl
}

proc configuration {cells} {
    set relative [string range $::folder [string length $::root/] end]
    set list [join [lmap cell $cells {format {"fr238__%s"} $cell}] ", "]
    write_file $::folder/$::name.toml [string map [list @NAME@ $::name @CELLS@ $list @FOLDER@ $relative] {name = "@NAME@"
kind = "cells"
kit = "sky130"

[library]
cells = [@CELLS@]
layout = "@FOLDER@/gds/{cell}.gds"
schematic = "@FOLDER@/cdl/{cell}.cdl"
lef = ["@FOLDER@/lef/{cell}.lef", "lef/sites/fr238.lef"]
tap = "fr238__tap_1"
}]
    return $relative/$::name.toml
}

# SIGN-OFF RUN
# Every case is retargeted and built, and those that built are judged in one run.
proc prepare {} {
    file delete -force $::folder $::report
    foreach part {dense log cdl} {
        file mkdir $::folder/$part
    }
    set states {}
    set built {}
    foreach {cell case settings} $::cases {
        lassign [retarget $cell $::root/$case.tcl $settings] status errors
        if {$status != 0} {
            dict set states $cell [list retarget $errors]
            continue
        }
        lassign [build $cell] status errors
        set cdl $::root/tests/cases/$cell.cdl
        if {![file exists $cdl]} {
            set cdl $::root/$case.cdl
        }
        if {$status == 0} {
            lassign [schematic $cell $cdl] status errors
        }
        if {$status != 0} {
            dict set states $cell [list build $errors]
            continue
        }
        dict set states $cell ok
        lappend built $cell
    }
    set toml [configuration $built]
    set here [pwd]
    cd $::root
    try {
        lassign [run signoff run $toml --only drc,abutment,lvs > $::folder/log/signoff.log] status errors
    } finally {
        cd $here
    }
    set lines [split [string trim [read_file $::folder/log/signoff.log]] \n]
    dict set states signoff [list $status [lindex $lines end] $errors]
    return $states
}

set start [clock milliseconds]
if {[catch prepare states]} {
    set states [dict create error $states]
}
set seconds [expr {([clock milliseconds] - $start) / 1000}]

# the state of a check's items for one cell: pass, fail with the failed items, or why there is none
proc judged {check cell} {
    set data [json::json2dict [read_file $::report]]
    if {![dict exists $data checks $check items]} {
        return "no $check check"
    }
    set items [dict get $data checks $check items]
    # abutment items name rows, not cells, so every cell of the run shares them
    if {$check ne "abutment"} {
        set items [lmap item $items {
            set name [dict get $item name]
            if {$name ne "fr238__$cell" && ![string match fr238__$cell/* $name]} {
                continue
            }
            set item
        }]
    }
    if {[llength $items] == 0} {
        return "no $check item"
    }
    set failed {}
    foreach item $items {
        if {[dict get $item status] ne "pass"} {
            lappend failed "[dict get $item name]: [dict get $item text]"
        }
    }
    expr {[llength $failed] == 0 ? "pass" : [list fail {*}$failed]}
}

proc verdict {cell} {
    if {[dict exists $::states error]} {
        return [list error [dict get $::states error]]
    }
    set state [dict get $::states $cell]
    if {$state ne "ok"} {
        return $state
    }
    if {![file exists $::report]} {
        return [list signoff "no report.json" {*}[dict get $::states signoff]]
    }
    set result {retarget ok}
    foreach check {drc lvs abutment} {
        lappend result $check [judged $check $cell]
    }
    return $result
}

# DENSE SCRIPTS
proc dense {cell} {
    set path $::folder/dense/$cell.tcl
    expr {[file exists $path] ? [read_file $path] : ""}
}

# bottom and top of the boxes of one type that span exactly x1 to x2
proc extent {script type x1 x2} {
    set low ""
    set high ""
    foreach box [boxes $script $type] {
        lassign $box bx1 by1 bx2 by2
        if {$bx1 == $x1 && $bx2 == $x2} {
            set low [expr {$low eq "" ? $by1 : min($low, $by1)}]
            set high [expr {$high eq "" ? $by2 : max($high, $by2)}]
        }
    }
    list $low $high
}

proc inside {box x y} {
    lassign $box x1 y1 x2 y2
    expr {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2}
}

# the li1 boxes joined to those under a point, with the types they were painted with
proc net_at {script x y} {
    set shapes {}
    foreach type {locali ndiffc pdiffc polycont nsubdiffcont psubdiffcont viali} {
        foreach box [boxes $script $type] {
            lappend shapes [list $type $box]
        }
    }
    set net {}
    foreach shape $shapes {
        if {[inside [lindex $shape 1] $x $y]} {
            lappend net $shape
        }
    }
    set grown 1
    while {$grown} {
        set grown 0
        foreach shape $shapes {
            if {$shape in $net} {
                continue
            }
            foreach member $net {
                if {[fashrink::pins::touch [lindex $shape 1] [lindex $member 1]]} {
                    lappend net $shape
                    set grown 1
                    break
                }
            }
        }
    }
    return $net
}

# gates of a built cell as type, x extent and W, with tiles stacked in one column joined
proc gates {mag} {
    set columns {}
    set section ""
    foreach line [split [read_file $mag] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {$section in {scnmos scpmos} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend columns [list $section $x1 $x2] [list $y1 $y2]
        }
    }
    set found {}
    dict for {column spans} $columns {
        set bottom ""
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span y1 y2
            if {$bottom ne "" && $y1 == $top} {
                set top $y2
                continue
            }
            if {$bottom ne ""} {
                lappend found [list {*}$column [expr {$top - $bottom}]]
            }
            lassign $span bottom top
        }
        lappend found [list {*}$column [expr {$top - $bottom}]]
    }
    lsort $found
}

# EACH CASE
# Every case must retarget, and the dense cell must pass drc, lvs and abutment.
set expected {retarget ok drc pass lvs pass abutment pass}

test compact-case-strap-over-pdiff {a li1 strap 0.02 um under the p diffusion retargets} -body {
    verdict strap_over_pdiff
} -result $expected

test compact-case-strap-beside-column {a li1 strap 0.03 um under a VPWR column 0.22 um away retargets} -body {
    verdict strap_beside_column
} -result $expected

test compact-case-li-pair {li1 pads 0.165 um apart in x retarget} -body {
    verdict li_pair
} -result $expected

test compact-case-li-pair-wide {li1 pads 0.17 um apart in x retarget} -body {
    verdict li_pair_wide
} -result $expected

test compact-case-poly-diff {poly close to a diffusion it does not cross retargets} -body {
    verdict poly_diff
} -result $expected

test compact-case-strap-contact {a li1 strap over part of its contact retargets} -body {
    verdict strap_contact
} -result $expected

test compact-case-level-strap {a li1 strap level with an unrelated p diffusion retargets} -body {
    verdict level_strap
} -result $expected

test compact-case-labels {labels near the edges of their pad and well retarget} -body {
    verdict labels
} -result $expected

test compact-case-split-pad {inv_1 with its input pad drawn as two abutting boxes retargets} -body {
    verdict inv_split_pad
} -result $expected

test compact-case-vpb-low {inv_1 with its VPB label inside the nwell retargets} -body {
    verdict inv_vpb_low
} -result $expected

test compact-case-stub-corner {inv_1 with a 0.51 um nfet, whose pin stub meets the poly contact corner to corner, retargets} -body {
    verdict inv_nfet_051
} -result $expected

# The run judges the tap too, and anything that keeps the run from passing fails here.
test compact-cases-signoff {the sign-off run of the dense cases passes} -body {
    if {[dict exists $states error]} {
        return [dict get $states error]
    }
    lrange [dict get $states signoff] 0 1
} -match glob -result {0 {SIGNOFF PARTIAL *}}

# COORDINATES
# Pads 0.165 um apart keep li.3 only if B's bottom stays above A's top by 0.045 um, so that
# 0.165 squared and the height between them add up to at least 0.17 squared.
test compact-li-pair-order {pads closer than li.3 in x keep their order and the Euclidean spacing} -body {
    set script [dense li_pair]
    lassign [extent $script locali 17 75] - a_top
    lassign [extent $script locali 108 166] b_bottom
    if {$a_top eq "" || $b_bottom eq ""} {
        return "no pads in the dense script"
    }
    set rise [expr {$b_bottom - $a_top}]
    list [expr {$rise > 0}] [expr {33 * 33 + $rise * $rise >= 34 * 34}]
} -result {1 1}

# The nfet, and both pfet fingers of 0.75 um, keep their x extents and W, and the bar over the n
# diffusion crosses nothing: Magic would turn poly over diffusion into another gate.
test compact-poly-diff-gates {the dense cell has the gates of the source and no other} -body {
    set mag $folder/mag/fr238__poly_diff.mag
    if {![file exists $mag]} {
        return "no dense mag"
    }
    gates $mag
} -result {{scnmos 158 188 84} {scpmos 158 188 150} {scpmos 244 274 150}}

# The strap is the only li1 that starts at x = 0.725 um, and the upper drain contact is the
# higher of the two pdiffc boxes at 0.805 um.
test compact-strap-contact-overlap {the strap still overlaps its contact in y} -body {
    set script [dense strap_contact]
    set strap {}
    foreach box [boxes $script locali] {
        lassign $box x1 y1 x2 y2
        if {$x1 == 145} {
            lappend strap $y1 $y2
        }
    }
    set contact {}
    foreach box [boxes $script pdiffc] {
        if {[lindex $box 0] == 161 && ($contact eq "" || [lindex $box 1] > [lindex $contact 0])} {
            set contact [lrange $box 1 end]
        }
    }
    if {$strap eq "" || $contact eq ""} {
        return "no strap or contact in the dense script"
    }
    set bottom [tcl::mathfunc::min {*}$strap]
    set top [tcl::mathfunc::max {*}$strap]
    lassign $contact cbottom - ctop
    expr {min($top, $ctop) - max($bottom, $cbottom) > 0}
} -result 1

# A must lie on li1 joined to the input's poly contact, and VNB on the pwell.
test compact-labels-nets {the input label is on its own net and VNB is on the pwell} -body {
    set script [dense labels]
    set a [label_at $script A]
    set vnb [label_at $script VNB]
    if {$a eq "" || $vnb eq ""} {
        return "no A or VNB label in the dense script"
    }
    set own [expr {"polycont" in [lmap shape [net_at $script {*}$a] {lindex $shape 0}]}]
    set well 0
    foreach box [boxes $script pwell] {
        if {[inside $box {*}$vnb]} {
            set well 1
        }
    }
    list $own $well
} -result {1 1}

# A label is placed at its source place mapped into its shape, so the pin step starts near where
# it was drawn. poly_diff's Y is drawn at 1.25 um, and rows lie 0.34 um apart.
test compact-pin-near-source {poly_diff's output pin stays within one pin row of where it was drawn} -body {
    set path $folder/dense/poly_diff.report
    if {![file exists $path] || ![regexp -line {^  Y: \S+ (\S+) um to \S+ (\S+) um} [read_file $path] -> from to]} {
        return "no move of Y in the report"
    }
    expr {abs($to - $from) <= 0.34}
} -result 1

puts "compact_cases: retarget, build and sign-off took $seconds s"

cleanupTests
