package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python /opt/eda/bin/python3
}
set cases [scratch]

proc case {name} {
    file join $::cases $name.gds
}

proc hvtp {args} {
    close [file tempfile report]
    try {
        lassign [run $::python $::root/scripts/hvtp_check.py {*}$args > $report] status errors
        set file [open $report]
        set text [read $file]
        close $file
    } finally {
        file delete $report
    }
    list $status [string trimright $text \n] $errors
}

# GENERATED CASES
test hvtp-cases {the generator writes one GDS per case} -body {
    list [run $python $root/tests/cases/hvtp_cases.py $cases] \
        [lsort [glob -nocomplain -tails -directory $cases *]]
} -result {{0 {}} {across_strip.gds far_gate_first.gds inside_strip.gds limit_below.gds limit_side.gds near_below.gds near_below_coarse.gds near_corner.gds near_gate_first.gds near_side.gds no_boundary.gds no_gate.gds touching_strip.gds}}

test hvtp-limit-below {a gate top exactly 0.18 um below the strip passes} -body {
    hvtp [case limit_below]
} -result {0 {pass limit_below: least gate-to-hvtp distance 0.180 um} {}}

test hvtp-near-below {a gate top 0.175 um below the strip fails} -body {
    hvtp [case near_below]
} -result {1 {fail near_below: gate at (0.600,1.600;0.750,2.355) 0.1750 um from hvtp} {}}

test hvtp-touching-strip {a gate whose top touches the strip fails} -body {
    hvtp [case touching_strip]
} -result {1 {fail touching_strip: gate at (0.600,1.600;0.750,2.530) 0.000 um from hvtp} {}}

test hvtp-inside-strip {a gate inside the strip fails as an overlap} -body {
    hvtp [case inside_strip]
} -result {1 {fail inside_strip: gate overlaps hvtp at (0.600,2.560;0.750,2.700)} {}}

test hvtp-across-strip {a gate across the bottom edge of the strip fails as an overlap} -body {
    hvtp [case across_strip]
} -result {1 {fail across_strip: gate overlaps hvtp at (0.600,2.400;0.750,2.650)} {}}

test hvtp-near-side {a gate 0.175 um from the side edge fails against the neighbour's hvtp} -body {
    hvtp [case near_side]
} -result {1 {fail near_side: gate at (0.175,1.600;0.325,2.200) 0.1750 um from hvtp} {}}

# 0.127 um in x and in y is 0.1796 um, which a distance rounded to whole nanometres would pass
test hvtp-near-corner {a gate corner diagonal to an hvtp corner just under 0.18 um fails} -body {
    hvtp [case near_corner]
} -result {1 {fail near_corner: gate at (0.600,1.600;0.750,2.403) 0.1796 um from hvtp} {}}

test hvtp-limit-side {a gate 0.18 um from the side edge passes} -body {
    hvtp [case limit_side]
} -result {0 {pass limit_side: least gate-to-hvtp distance 0.180 um} {}}

test hvtp-near-gate-first {of two gates the nearer one is reported when it comes first} -body {
    hvtp [case near_gate_first]
} -result {0 {pass near_gate_first: least gate-to-hvtp distance 0.200 um} {}}

test hvtp-far-gate-first {of two gates the nearer one is reported when it comes second} -body {
    hvtp [case far_gate_first]
} -result {0 {pass far_gate_first: least gate-to-hvtp distance 0.200 um} {}}

test hvtp-no-gate {a cell without a pfet gate passes and says so} -body {
    hvtp [case no_gate]
} -result {0 {pass no_gate: no pfet gate} {}}

test hvtp-coarse-unit {distances follow the database unit of the file} -body {
    hvtp [case near_below_coarse]
} -result {1 {fail near_below_coarse: gate at (0.600,1.600;0.750,2.355) 0.1750 um from hvtp} {}}

# INPUT ERRORS
test hvtp-no-boundary {a cell without a boundary fails and says so} -body {
    lassign [hvtp [case no_boundary]] status report errors
    list $status $report [string match "*no_boundary.gds: cell no_boundary has no boundary on 235/4*" $errors]
} -result {1 {} 1}

test hvtp-missing-file {a missing file fails and is named} -setup {
    set folder [scratch]
} -body {
    lassign [hvtp $folder/no_such_cell.gds] status report errors
    list $status $report [string match "*$folder/no_such_cell.gds: no such file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test hvtp-garbled-file {a file of junk bytes fails and is named} -setup {
    set folder [scratch]
    set file [open $folder/garbled.gds wb]
    puts -nonewline $file [binary format H* 0006000200ff13370042deadbeef]
    close $file
} -body {
    lassign [hvtp $folder/garbled.gds] status report errors
    list $status $report [string match "*$folder/garbled.gds: *" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test hvtp-no-arguments {a run without files fails with its usage} -body {
    hvtp
} -result {1 {} {usage: hvtp_check.py GDS...
}}

test hvtp-one-bad-file {a missing file fails the run even after a cell that passes} -setup {
    set folder [scratch]
} -body {
    lassign [hvtp [case limit_below] $folder/no_such_cell.gds] status report errors
    list $status $report [string match "*$folder/no_such_cell.gds: no such file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {pass limit_below: least gate-to-hvtp distance 0.180 um} 1}

# BUILT CELLS
# make tall runs first, so the check never reads a GDS older than its cell script
test hvtp-built-cells {the built inv_1 and tap_1 pass} -body {
    lassign [run make -C $root tall] status errors
    if {$status != 0} {
        error "make tall failed, so the built cells cannot be checked: $errors"
    }
    hvtp $root/build/fr272/gds/fr272__inv_1.gds $root/build/fr272/gds/fr272__tap_1.gds
} -result {0 {pass fr272__inv_1: least gate-to-hvtp distance 0.295 um
pass fr272__tap_1: no pfet gate} {}}

file delete -force $cases
cleanupTests
