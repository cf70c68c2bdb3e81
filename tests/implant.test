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

proc implant {args} {
    close [file tempfile report]
    try {
        lassign [run $::python $::root/scripts/implant_check.py {*}$args > $report] status errors
        set file [open $report]
        set text [read $file]
        close $file
    } finally {
        file delete $report
    }
    list $status [string trimright $text \n] $errors
}

# GENERATED CASES
test implant-cases {the generator writes one GDS per case} -body {
    list [run $python $root/tests/cases/implant_cases.py $cases] \
        [lsort [glob -nocomplain -tails -directory $cases *]]
} -result {{0 {}} {butted.gds diff_licon.gds empty.gds far_first.gds inverter.gds limit_corner.gds limit_licon.gds limit_nsd.gds limit_psd.gds limit_psd_coarse.gds mixed.gds near_corner.gds near_first.gds near_licon.gds near_nsd.gds near_psd.gds near_psd_coarse.gds no_boundary.gds overlap.gds touching.gds two_tops.gds}}

# LIMITS
test implant-limit-nsd {a p-diffusion 0.13 um from nsdm passes} -body {
    implant [case limit_nsd]
} -result {0 {pass limit_nsd: least nsd.7 0.130 um, psd.7 none, licon.9 none
violations = 0} {}}

test implant-near-nsd {a p-diffusion 0.125 um from nsdm fails nsd.7} -body {
    implant [case near_nsd]
} -result {1 {fail near_nsd: nsd.7 p-type active at (0.335,1.315;1.015,2.145) 0.1250 um from nsdm
violations = 1} {}}

test implant-limit-psd {an n-diffusion 0.13 um from psdm passes} -body {
    implant [case limit_psd]
} -result {0 {pass limit_psd: least nsd.7 none, psd.7 0.130 um, licon.9 none
violations = 0} {}}

test implant-near-psd {an n-diffusion 0.125 um from psdm fails psd.7} -body {
    implant [case near_psd]
} -result {1 {fail near_psd: psd.7 n-type active at (0.335,0.235;1.015,1.065) 0.1250 um from psdm
violations = 1} {}}

test implant-limit-licon {a poly licon 0.11 um from psdm passes} -body {
    implant [case limit_licon]
} -result {0 {pass limit_licon: least nsd.7 none, psd.7 none, licon.9 0.110 um
violations = 0} {}}

test implant-near-licon {a poly licon 0.105 um from psdm fails licon.9} -body {
    implant [case near_licon]
} -result {1 {fail near_licon: licon.9 poly licon at (0.375,0.915;0.545,1.085) 0.1050 um from psdm
violations = 1} {}}

test implant-limit-coarse {on a 5 nm database unit an n-diffusion 0.13 um from psdm passes} -body {
    implant [case limit_psd_coarse]
} -result {0 {pass limit_psd_coarse: least nsd.7 none, psd.7 0.130 um, licon.9 none
violations = 0} {}}

test implant-near-coarse {on a 5 nm database unit an n-diffusion 0.125 um from psdm fails} -body {
    implant [case near_psd_coarse]
} -result {1 {fail near_psd_coarse: psd.7 n-type active at (0.335,0.235;1.015,1.065) 0.1250 um from psdm
violations = 1} {}}

# DIAGONALS
# 0.092 um in x and in y is 0.1301 um, which a square or projected metric would fail
test implant-limit-corner {an n-tap corner 0.1301 um diagonal to a psdm corner passes} -body {
    implant [case limit_corner]
} -result {0 {pass limit_corner: least nsd.7 none, psd.7 0.130 um, licon.9 none
violations = 0} {}}

# 0.083 um in x and 0.1 um in y is 0.12996 um, which rounds to the limit when printed to four places
test implant-near-corner {an n-tap corner 0.12996 um diagonal to a psdm corner fails} -body {
    implant [case near_corner]
} -result {1 {fail near_corner: psd.7 n-type active at (0.135,0.400;0.517,1.090) 0.1299 um from psdm
violations = 1} {}}

# WORST VIOLATION
test implant-near-first {of two diffusions the nearer one is reported when it comes first} -body {
    implant [case near_first]
} -result {1 {fail near_first: psd.7 n-type active at (0.200,0.235;0.500,1.070) 0.1200 um from psdm
violations = 2} {}}

test implant-far-first {of two diffusions the nearer one is reported when it comes second} -body {
    implant [case far_first]
} -result {1 {fail far_first: psd.7 n-type active at (0.800,0.235;1.100,1.070) 0.1200 um from psdm
violations = 2} {}}

test implant-mixed {the nearer of violations under two rules is reported} -body {
    implant [case mixed]
} -result {1 {fail mixed: licon.9 poly licon at (0.900,0.915;1.070,1.085) 0.1050 um from psdm
violations = 2} {}}

test implant-total {the count adds up the violations of every file} -body {
    implant [case near_first] [case overlap] [case limit_nsd]
} -result {1 {fail near_first: psd.7 n-type active at (0.200,0.235;0.500,1.070) 0.1200 um from psdm
fail overlap: licon.9 poly licon at (0.375,1.060;0.545,1.230) overlaps psdm
pass limit_nsd: least nsd.7 0.130 um, psd.7 none, licon.9 none
violations = 3} {}}

# CONTACTS
test implant-overlap {a poly licon across the edge of psdm fails as an overlap} -body {
    implant [case overlap]
} -result {1 {fail overlap: licon.9 poly licon at (0.375,1.060;0.545,1.230) overlaps psdm
violations = 1} {}}

test implant-touching {a poly licon whose top touches psdm fails} -body {
    implant [case touching]
} -result {1 {fail touching: licon.9 poly licon at (0.375,1.020;0.545,1.190) 0.0000 um from psdm
violations = 1} {}}

test implant-diff-licon {a licon over a p-diffusion and its gate is not judged by licon.9} -body {
    implant [case diff_licon]
} -result {0 {pass diff_licon: least nsd.7 0.205 um, psd.7 none, licon.9 none
violations = 0} {}}

# WHOLE CELLS
test implant-inverter {an inverter drawn like the dense inv_1 passes all three rules} -body {
    implant [case inverter]
} -result {0 {pass inverter: least nsd.7 0.205 um, psd.7 0.475 um, licon.9 0.115 um
violations = 0} {}}

test implant-butted {a p-diffusion butting an n-tap along the implant line passes} -body {
    implant [case butted]
} -result {0 {pass butted: least nsd.7 none, psd.7 none, licon.9 none
violations = 0} {}}

test implant-empty {a cell without active or poly licons passes and says so} -body {
    implant [case empty]
} -result {0 {pass empty: least nsd.7 none, psd.7 none, licon.9 none
violations = 0} {}}

# INPUT ERRORS
test implant-no-boundary {a cell without a boundary fails and says so} -body {
    lassign [implant [case no_boundary]] status report errors
    list $status $report [string match "*no_boundary.gds: cell no_boundary has no boundary on 235/4*" $errors]
} -result {1 {} 1}

test implant-two-tops {a file with two top cells fails and says so} -body {
    lassign [implant [case two_tops]] status report errors
    list $status $report [string match "*two_tops.gds: 2 top cells, expected exactly one*" $errors]
} -result {1 {} 1}

test implant-missing-file {a missing file fails and is named} -setup {
    set folder [scratch]
} -body {
    lassign [implant $folder/no_such_cell.gds] status report errors
    list $status $report [string match "*$folder/no_such_cell.gds: no such file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test implant-not-gds {a text file fails as not GDS and is named} -setup {
    set folder [scratch]
    set file [open $folder/text.gds w]
    puts $file "fr238__inv_1 is not here"
    close $file
} -body {
    lassign [implant $folder/text.gds] status report errors
    list $status $report [string match "*$folder/text.gds: not a GDS file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test implant-garbled-file {a GDS header followed by junk bytes fails and is named} -setup {
    set folder [scratch]
    set file [open $folder/garbled.gds wb]
    puts -nonewline $file [binary format H* 0006000200ff13370042deadbeef]
    close $file
} -body {
    lassign [implant $folder/garbled.gds] status report errors
    list $status $report [string match "*$folder/garbled.gds: *" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test implant-no-arguments {a run without files fails with its usage} -body {
    implant
} -result {1 {} {usage: implant_check.py GDS...
}}

# the count would leave out the unread file, so it is not printed
test implant-one-bad-file {a missing file fails the run even after a cell that passes} -setup {
    set folder [scratch]
} -body {
    lassign [implant [case limit_nsd] $folder/no_such_cell.gds] status report errors
    list $status $report [string match "*$folder/no_such_cell.gds: no such file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {pass limit_nsd: least nsd.7 0.130 um, psd.7 none, licon.9 none} 1}

file delete -force $cases
cleanupTests
