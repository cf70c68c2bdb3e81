package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python /opt/eda/bin/python3
}

# a Magic batch script run with FR_* settings in place of the caller's own
proc batch {script log settings} {
    with_env $settings {
        run $::root/scripts/magic_batch $script $log
    }
}

# the GDS of a dense cell script, built into its own folder under $folder
proc build {script cell name {folder ""}} {
    if {$folder eq ""} {
        set folder $::folder
    }
    set out $folder/$name
    lassign [batch $::root/magic/build_cell.tcl $out.log [list FR_TEMPLATE $::root/templates/fr238.tcl \
        FR_SCRIPT $script FR_CELL $cell FR_OUT $out]] status errors
    if {$status != 0} {
        error "build of $name failed: $errors"
    }
    return $out/gds/$cell.gds
}

# both forms of a cell as fashrink writes them, in $folder/forms; a name with no cell folder is
# a case of tests/cases, which runs after the settings given
proc forms {name {settings {}}} {
    set source $::root/cells/$name/$name.tcl
    if {![file exists $source]} {
        set source $::root/tests/cases/$name.tcl
    }
    if {[llength $settings] > 0} {
        set source [case_source $::folder/$name.tcl $source $settings]
    }
    lassign [batch $::root/tests/write_forms.tcl $::folder/forms.log [list \
        FR_SOURCE $source FR_CELL fr238__$name FR_OUT $::folder/forms]] status errors
    if {$status != 0} {
        error "fashrink::run on $name failed: $errors"
    }
    list $::folder/forms/script.tcl $::folder/forms/tiles.tcl
}

# the status and the report of gds_xor.py, or its message when it failed
proc xor {a b} {
    set report $::folder/xor.txt
    lassign [run $::python $::root/tests/gds_xor.py $a $b > $report] status errors
    if {$status != 0} {
        return [list $status [string trim $errors]]
    }
    list $status [string trim [read_file $report]]
}

# SOURCE SHAPE AGAINST TILES
set cells [lsort [lmap path [glob -directory $root/cells -type d *] {
    set name [file tail $path]
    if {![file exists $path/$name.tcl]} continue
    set name
}]]

test write-cells {the cell folders hold cell scripts to compare} -body {
    expr {[llength $cells] > 0}
} -result 1

foreach name $cells {
    test write-$name "the source-shape script of $name draws the same layout as its tiles" -setup {
        set folder [scratch]
    } -body {
        lassign [forms $name] script tiles
        xor [build $script fr238__$name script] [build $tiles fr238__$name tiles]
    } -cleanup {
        file delete -force $folder
    } -result {0 {xor area: 0 um2, label differences: 0}}
}

# Boxes that abut or overlap in one shape, a shape cut by an erase and a pad drawn in two boxes
# leave box edges inside a tile or outside every tile, which must still draw the same layout.
source $root/tests/cases/inv_variants.tcl
foreach {name settings} [list abut_li {} overlap_li {} erase_li {} noerase_li {} erase_split {} \
        inv_variant [list change $split_pad]] {
    test write-case-$name "the source-shape script of case $name draws the same layout as its tiles" -setup {
        set folder [scratch]
    } -body {
        lassign [forms $name $settings] script tiles
        xor [build $script fr238__$name script] [build $tiles fr238__$name tiles]
    } -cleanup {
        file delete -force $folder
    } -result {0 {xor area: 0 um2, label differences: 0}}
}

# SOURCE SHAPE
# The paints and labels that a cell script draws, in the order it draws them, with its loops
# run, and the comments in capitals that head its sections.
proc drawn {text} {
    set slave [interp create -safe]
    $slave eval {
        set drawn {}
        proc box {args} {}
        proc paint {layer} { lappend ::drawn "paint $layer" }
        proc erase {layer} { lappend ::drawn "erase $layer" }
        proc label {text position layer} { lappend ::drawn "label $text" }
        proc port {args} {}
        proc property {args} {}
    }
    $slave eval $text
    set commands [$slave eval {set drawn}]
    interp delete $slave
    set sections [regexp -all -inline -line {^#\s*[A-Z][A-Z0-9 ,./()+_-]*$} $text]
    list $sections $commands
}

foreach name $cells {
    test write-shape-$name "the dense script of $name keeps its source's order and section labels" -setup {
        set folder [scratch]
    } -body {
        lassign [forms $name] script
        lassign [drawn [read_file $root/cells/$name/$name.tcl]] sections commands
        set text [read_file $script]
        set dense [lrange [regexp -all -inline -line {^#\s*[A-Z][A-Z0-9 ,./()+_-]*$} $text] 0 end]
        set dense [lsearch -all -inline -not -exact $dense "# PIN STUBS"]
        set order [regexp -all -inline -line {^(?:paint|erase) \S+$|^label \S+} $text]
        list [expr {$sections eq $dense}] [expr {$commands eq $order}] [expr {[llength $commands] > 10}] \
            [string match "# Generated by fashrink * from $name.tcl for template fr238;*" [lindex [split $text \n] 0]] \
            [regexp {make} [lindex [split $text \n] 0]]
    } -cleanup {
        file delete -force $folder
    } -result {1 1 1 1 0}
}

# Magic's port commands act on the label under the box, so a label written where another's box
# covers it can take that one's use and class.
foreach name $cells {
    test write-ports-$name "every pin of the LEF built from the dense $name has its direction and use" -setup {
        set folder [scratch]
    } -body {
        lassign [forms $name] script
        build $script fr238__$name script
        set lef [read_file $folder/script/lef/fr238__$name.lef]
        set pins {}
        set pin ""
        foreach line [split $lef \n] {
            if {[regexp {^\s*PIN (\S+)} $line -> pin]} {
                dict set pins $pin {}
            } elseif {$pin ne "" && [regexp {^\s*(DIRECTION|USE) } $line -> word]} {
                dict lappend pins $pin $word
            } elseif {[regexp {^\s*PORT} $line]} {
                set pin ""
            }
        }
        set missing {}
        dict for {pin words} $pins {
            if {[lsort $words] ne {DIRECTION USE}} {
                lappend missing $pin
            }
        }
        list [expr {[dict size $pins] >= 2}] $missing
    } -cleanup {
        file delete -force $folder
    } -result {1 {}}
}

# The n-side li1 bar of inv_1 runs up from the VGND rail past its contact, and no li1 lies just
# above its top, so moving that top 5 nm adds 0.21 um by 0.005 um of li1.
test write-planted {one mapped paint of inv_1 moved by 5 nm shows in the XOR} -setup {
    set folder [scratch]
} -body {
    lassign [forms inv_1] script tiles
    set text [read_file $script]
    if {![regexp -line -indices {^box 71 -?\d+ 113 (-?\d+)\npaint locali$} $text -> top]} {
        error "no n-side li1 bar in $script"
    }
    lassign $top first last
    set moved [expr {[string range $text $first $last] + 1}]
    write_file $folder/moved.tcl [string replace $text $first $last $moved]
    xor [build $folder/moved.tcl fr238__inv_1 moved] [build $tiles fr238__inv_1 tiles]
} -cleanup {
    file delete -force $folder
} -result {0 {67/20: 0.00105 um2
xor area: 0.00105 um2, label differences: 0}}

# GDS_XOR
set case $root/tests/cases/xor_inv_1.tcl

# The tests of gds_xor.py share one build of the case, made by the first that needs it.
set shared [scratch]
proc reference {} {
    set gds $::shared/tiles/gds/fr238__inv_1.gds
    if {![file exists $gds]} {
        build $::case fr238__inv_1 tiles $::shared
    }
    return $gds
}

test xor-identical {a GDS against a copy of itself has no XOR area} -setup {
    set folder [scratch]
} -body {
    set gds [reference]
    file copy $gds $folder/copy.gds
    xor $gds $folder/copy.gds
} -cleanup {
    file delete -force $folder
} -result {0 {xor area: 0 um2, label differences: 0}}

test xor-split {the same shapes drawn in other boxes have no XOR area} -setup {
    set folder [scratch]
} -body {
    xor [reference] [build $root/tests/cases/xor_inv_1_merged.tcl fr238__inv_1 merged]
} -cleanup {
    file delete -force $folder
} -result {0 {xor area: 0 um2, label differences: 0}}

test xor-missing {a missing file fails and is named} -setup {
    set folder [scratch]
} -body {
    set gds [reference]
    lassign [xor $gds $folder/no_such.gds] status message
    list [expr {$status != 0}] [string match "*cannot read $folder/no_such.gds*" $message]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test xor-garbled {a file that is not GDS fails and is named} -setup {
    set folder [scratch]
} -body {
    set gds [reference]
    write_file $folder/garbled.gds "box 0 0 10 10\npaint metal1\n"
    lassign [xor $folder/garbled.gds $gds] status message
    list [expr {$status != 0}] [string match "*$folder/garbled.gds is not a GDS file*" $message]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test xor-truncated {a GDS cut short fails} -setup {
    set folder [scratch]
} -body {
    set gds [reference]
    set file [open $gds rb]
    set head [read $file 200]
    close $file
    set file [open $folder/cut.gds wb]
    puts -nonewline $file $head
    close $file
    lassign [xor $gds $folder/cut.gds] status message
    list [expr {$status != 0}] [string match "*cannot read $folder/cut.gds*" $message]
} -cleanup {
    file delete -force $folder
} -result {1 1}

# The li1 tile at x 0.355 to 0.565 um grows 5 nm at its top, 0.21 um by 0.005 um.
test xor-shift {a 5 nm shift of one edge gives its area, in either order} -setup {
    set folder [scratch]
} -body {
    set text [read_file $case]
    if {[regsub -line {^box 71 101 113 117$} $text {box 71 101 113 118} text] != 1} {
        error "no li1 tile to shift in $case"
    }
    write_file $folder/shifted.tcl $text
    set tiles [reference]
    set shifted [build $folder/shifted.tcl fr238__inv_1 shifted]
    list [xor $tiles $shifted] [xor $shifted $tiles]
} -cleanup {
    file delete -force $folder
} -result {{0 {67/20: 0.00105 um2
xor area: 0.00105 um2, label differences: 0}} {0 {67/20: 0.00105 um2
xor area: 0.00105 um2, label differences: 0}}}

test xor-label {a moved label is a difference though no area changes} -setup {
    set folder [scratch]
} -body {
    set text [read_file $case]
    if {[regsub -line {^box 46 170 46 170$} $text {box 47 170 47 170} text] != 1} {
        error "no label A in $case"
    }
    write_file $folder/label.tcl $text
    xor [reference] [build $folder/label.tcl fr238__inv_1 label]
} -cleanup {
    file delete -force $folder
} -result {0 {label only in A: A 67/5 at 0.230 0.850 um
label only in B: A 67/5 at 0.235 0.850 um
xor area: 0 um2, label differences: 2}}

file delete -force $shared
cleanupTests
