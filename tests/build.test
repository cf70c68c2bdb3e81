package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]

proc settings {args} {
    dict merge [dict create \
        FR_TEMPLATE $::root/templates/fr272.tcl \
        FR_SCRIPT $::root/cells/inv_1/inv_1.tcl \
        FR_CELL fr272__inv_1 \
        FR_OUT $::folder/out] $args
}

proc build {settings} {
    set saved [array get ::env FR_*]
    array unset ::env FR_*
    array set ::env $settings
    try {
        run $::root/scripts/magic_batch $::root/magic/build_cell.tcl $::folder/build.log
    } finally {
        array unset ::env FR_*
        array set ::env $saved
    }
}

proc views {out} {
    lsort [glob -nocomplain -tails -directory $out */*]
}

# BUILD_CELL
test build-inverter {a good build writes the views and a LEF with macro, size and site} -setup {
    set folder [scratch]
} -body {
    set result [build [settings]]
    set file [open $folder/out/lef/fr272__inv_1.lef]
    set lef [read $file]
    close $file
    set file [open $folder/out/mag/fr272__inv_1.mag]
    set mag [read $file]
    close $file
    list $result [views $folder/out] \
        [regexp -line {^<< scnmos >>$} $mag] [regexp -line {^<< scpmos >>$} $mag] \
        [regexp -line {^MACRO fr272__inv_1$} $lef] \
        [regexp -line {^\s*SIZE 1\.380 BY 2\.720 ;$} $lef] \
        [regexp -line {^\s*SITE unithd ;$} $lef]
} -cleanup {
    file delete -force $folder
} -result {{0 {}} {gds/fr272__inv_1.gds lef/fr272__inv_1.lef mag/fr272__inv_1.mag} 1 1 1 1 1}

test build-tcl-error {a Tcl error in the cell script fails the build before any GDS or LEF} -setup {
    set folder [scratch]
} -body {
    lassign [build [settings FR_SCRIPT $root/tests/cases/tcl_error.tcl FR_CELL fr272__tcl_error]] status errors
    list [expr {$status != 0}] \
        [string match {*build_cell: fr272__tcl_error: *tcl_error.tcl: invalid command name "draw_rail"*} $errors] \
        [glob -nocomplain $folder/out/gds/* $folder/out/lef/*]
} -cleanup {
    file delete -force $folder
} -result {1 1 {}}

test build-unknown-layer {a paint on an unknown layer fails the build and names the layer} -setup {
    set folder [scratch]
} -body {
    lassign [build [settings FR_SCRIPT $root/tests/cases/unknown_layer.tcl FR_CELL fr272__unknown_layer]] status errors
    list [expr {$status != 0}] [string match {*unknown layer 'metall'*} $errors] \
        [glob -nocomplain $folder/out/gds/* $folder/out/lef/*]
} -cleanup {
    file delete -force $folder
} -result {1 1 {}}

test build-port-two-labels {a port made with two labels under the box fails the build} -setup {
    set folder [scratch]
} -body {
    lassign [build [settings FR_SCRIPT $root/tests/cases/two_label_port.tcl FR_CELL fr272__two_label_port]] status errors
    list [expr {$status != 0}] \
        [string match {*port make 9 made no port; the box must hold exactly one label*} $errors] \
        [glob -nocomplain $folder/out/gds/* $folder/out/lef/*]
} -cleanup {
    file delete -force $folder
} -result {1 1 {}}

test build-no-bbox {a cell script that sets no FIXED_BBOX fails} -setup {
    set folder [scratch]
} -body {
    lassign [build [settings FR_SCRIPT $root/tests/cases/no_bbox.tcl FR_CELL fr272__no_bbox]] status errors
    list [expr {$status != 0}] [string match {*sets no FIXED_BBOX*} $errors]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test build-missing-script {a missing cell script fails and is named} -setup {
    set folder [scratch]
} -body {
    lassign [build [settings FR_SCRIPT $folder/no_such_cell.tcl]] status errors
    list [expr {$status != 0}] [string match "*cannot read $folder/no_such_cell.tcl*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test build-missing-template {a missing template fails and is named} -setup {
    set folder [scratch]
} -body {
    lassign [build [settings FR_TEMPLATE $folder/no_such_template.tcl]] status errors
    list [expr {$status != 0}] [string match "*cannot read $folder/no_such_template.tcl*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test build-unset-cell {an unset FR_CELL fails} -setup {
    set folder [scratch]
} -body {
    lassign [build [dict remove [settings] FR_CELL]] status errors
    list [expr {$status != 0}] [string match {*FR_CELL is not set*} $errors]
} -cleanup {
    file delete -force $folder
} -result {1 1}

# Magic leaves off the .gds extension when any folder in the path has a dot, so the build must name the file itself.
test build-dotted-output {the GDS keeps its extension when the output path contains a dot} -setup {
    set folder [scratch]
} -body {
    build [settings FR_OUT $folder/release.1]
    views $folder/release.1
} -cleanup {
    file delete -force $folder
} -result {gds/fr272__inv_1.gds lef/fr272__inv_1.lef mag/fr272__inv_1.mag}

# MAGIC_BATCH
test batch-missing-closing-line {a script that ends without the closing line fails} -setup {
    set folder [scratch]
} -body {
    lassign [run $root/scripts/magic_batch $root/tests/cases/no_closing_line.tcl $folder/batch.log] status errors
    list $status [string match {*ended without its closing line*} $errors]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test batch-missing-script {a script that does not exist fails} -setup {
    set folder [scratch]
} -body {
    lassign [run $root/scripts/magic_batch $folder/no_such_script.tcl $folder/batch.log] status errors
    list $status [string match "*cannot read $folder/no_such_script.tcl*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 1}

cleanupTests
