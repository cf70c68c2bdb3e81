package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]

proc prefix {args} {
    run [info nameofexecutable] $::root/scripts/prefix.tcl {*}$args
}

proc changes {input output} {
    set file [open $input]
    set before [split [read $file] \n]
    close $file
    set file [open $output]
    set after [split [read $file] \n]
    close $file
    if {[llength $before] != [llength $after]} {
        return "line count [llength $before] became [llength $after]"
    }
    set changed {}
    foreach old $before new $after number [lsearch -all $before *] {
        if {$old ne $new} {
            lappend changed [expr {$number + 1}] $new
        }
    }
    return $changed
}

test prefix-cdl {the .subckt and .ends lines get the prefix and nothing else changes} -setup {
    set folder [scratch]
} -body {
    list [prefix fr272 inv_1 $root/tests/cases/inv_1.cdl $folder/fr272__inv_1.cdl] \
        [changes $root/tests/cases/inv_1.cdl $folder/fr272__inv_1.cdl]
} -cleanup {
    file delete -force $folder
} -result {{0 {}} {2 {.subckt fr272__inv_1 A VGND VNB VPB VPWR Y} 5 {.ends fr272__inv_1}}}

test prefix-verilog {the module line gets the prefix and endmodule is untouched} -setup {
    set folder [scratch]
} -body {
    list [prefix fr272 inv_1 $root/tests/cases/inv_1.v $folder/fr272__inv_1.v] \
        [changes $root/tests/cases/inv_1.v $folder/fr272__inv_1.v]
} -cleanup {
    file delete -force $folder
} -result {{0 {}} {2 {module fr272__inv_1 (}}}

test prefix-missing-cell {an input without the cell fails with a message and writes nothing} -setup {
    set folder [scratch]
} -body {
    lassign [prefix fr272 nand2_1 $root/tests/cases/inv_1.cdl $folder/fr272__nand2_1.cdl] status errors
    list $status [string match {*no .subckt or module named nand2_1*} $errors] \
        [glob -nocomplain -tails -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {1 1 {}}

test prefix-missing-input {a missing input fails with a message and writes nothing} -setup {
    set folder [scratch]
} -body {
    lassign [prefix fr272 inv_1 $folder/no_such_cell.cdl $folder/fr272__inv_1.cdl] status errors
    list $status [string match "*$folder/no_such_cell.cdl*" $errors] \
        [glob -nocomplain -tails -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {1 1 {}}

test prefix-arguments {the wrong number of arguments exits with status 2 and writes nothing} -setup {
    set folder [scratch]
} -body {
    lassign [prefix fr272 inv_1 $root/tests/cases/inv_1.cdl] status errors
    list $status [string match {usage: *} $errors] [glob -nocomplain -tails -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {2 1 {}}

cleanupTests
