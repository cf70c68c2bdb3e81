package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python /opt/eda/bin/python3
}
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set kit $pdk/sky130A/libs.ref/sky130_fd_sc_hd
set cases [scratch]

proc case {name} {
    file join $::cases $name.gds
}

# an empty netlist leaves SIGNOFF_NETLIST unset
proc well_tie {netlist settings args} {
    set touched [concat SIGNOFF_NETLIST [dict keys $settings]]
    set saved {}
    foreach name $touched {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    if {$netlist ne ""} {
        set ::env(SIGNOFF_NETLIST) $netlist
    }
    array set ::env $settings
    close [file tempfile report]
    try {
        lassign [run $::python $::root/benches/well_tie.py {*}$args > $report] status errors
        set file [open $report]
        set text [read $file]
        close $file
    } finally {
        file delete $report
        foreach name $touched {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
    list $status [string trimright $text \n] $errors
}

proc figure {report name} {
    regexp -line "^$name = (\\S+)$" $report -> value
    return $value
}

proc netlist {folder text} {
    set file [open $folder/cells.spice w]
    puts -nonewline $file $text
    close $file
    return $folder/cells.spice
}

# GENERATED CASES
test well-tie-cases {the generator writes one GDS per case, the kit's tap and a netlist} -body {
    list [run $python $root/tests/cases/well_tie_cases.py $cases $kit/gds/sky130_fd_sc_hd.gds] \
        [lsort [glob -nocomplain -tails -directory $cases *]]
} -result {{0 {}} {cases.spice cut.gds hand.gds kit_tap.gds no_contact.gds one_contact.gds two_contacts.gds}}

# FIGURES
test well-tie-hand {both ties of the hand case give the figures worked out in the generator} -body {
    well_tie $cases/cases.spice {} [case hand]
} -result {0 {nwell_tie_ohm = 245.50
pwell_tie_ohm = 645.50} {}}

test well-tie-two-contacts {a second licon halves the contact part of each tie} -body {
    lassign [well_tie $cases/cases.spice {} [case one_contact]] status one
    lassign [well_tie $cases/cases.spice {} [case two_contacts]] status two
    list [format %.2f [expr {[figure $one nwell_tie_ohm] - [figure $two nwell_tie_ohm]}]] \
        [format %.2f [expr {[figure $one pwell_tie_ohm] - [figure $two pwell_tie_ohm]}]]
} -result {92.50 292.50}

test well-tie-kit {the kit's tapvpwrvgnd_1 ties as the same model works out} -body {
    well_tie $kit/spice/sky130_fd_sc_hd.spice {} [case kit_tap]
} -result {0 {nwell_tie_ohm = 135.23
pwell_tie_ohm = 622.55} {}}

# OPEN TIES
test well-tie-no-contact {a tie without a licon prints a figure that fails any max and says why} -body {
    well_tie $cases/cases.spice {} [case no_contact]
} -result {0 {nwell_tie_ohm = 1000000000.00
pwell_tie_ohm = 645.50} {well_tie: no_contact: the n-tap has no licon
}}

test well-tie-cut {a tie cut from its rail prints a figure that fails any max and says why} -body {
    well_tie $cases/cases.spice {} [case cut]
} -result {0 {nwell_tie_ohm = 245.50
pwell_tie_ohm = 1000000000.00} {well_tie: cut: the p-tap is not connected to VGND through li1 and mcon
}}

# LAYOUT ERRORS
test well-tie-missing-file {a missing GDS fails and is named} -setup {
    set folder [scratch]
} -body {
    lassign [well_tie $cases/cases.spice {} $folder/no_such_cell.gds] status report errors
    list $status $report [string match "*$folder/no_such_cell.gds: no such file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test well-tie-not-gds {a text file fails as not GDS and is named} -setup {
    set folder [scratch]
    set file [open $folder/text.gds w]
    puts $file "fr272__tap_1 is not here"
    close $file
} -body {
    lassign [well_tie $cases/cases.spice {} $folder/text.gds] status report errors
    list $status $report [string match "*$folder/text.gds: not a GDS file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test well-tie-no-arguments {a run without a GDS fails with its usage} -body {
    well_tie $cases/cases.spice {}
} -result {1 {} {usage: well_tie.py GDS
}}

# NETLIST ERRORS
test well-tie-no-netlist {a run without SIGNOFF_NETLIST fails} -body {
    well_tie {} {} [case hand]
} -result {1 {} {well_tie: SIGNOFF_NETLIST is not set
}}

test well-tie-included {a netlist that only includes the cell's netlist is followed} -setup {
    set folder [scratch]
    set cells [netlist $folder ".include \"$cases/cases.spice\"\n"]
} -body {
    well_tie $cells {} [case hand]
} -cleanup {
    file delete -force $folder
} -result {0 {nwell_tie_ohm = 245.50
pwell_tie_ohm = 645.50} {}}

test well-tie-missing-include {an included netlist that does not exist fails and is named} -setup {
    set folder [scratch]
    set cells [netlist $folder ".include missing.spice\n"]
} -body {
    lassign [well_tie $cells {} [case hand]] status report errors
    list $status $report [string match "*netlist $folder/missing.spice: *No such file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test well-tie-missing-netlist {a netlist that does not exist fails and is named} -setup {
    set folder [scratch]
} -body {
    lassign [well_tie $folder/cells.spice {} [case hand]] status report errors
    list $status $report [string match "*netlist $folder/cells.spice: *No such file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test well-tie-other-cell {a netlist without the cell's subckt fails} -setup {
    set folder [scratch]
    set cells [netlist $folder ".subckt fr272__inv_1 A Y VGND VPWR\n.ends fr272__inv_1\n"]
} -body {
    lassign [well_tie $cells {} [case hand]] status report errors
    list $status $report [string match "*netlist $cells has no subckt hand\n" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test well-tie-no-vpwr {a subckt without the VPWR port fails} -setup {
    set folder [scratch]
    set cells [netlist $folder ".subckt hand VGND\n+ VNB\n.ends hand\n"]
} -body {
    lassign [well_tie $cells {} [case hand]] status report errors
    list $status $report [string match "*subckt hand has no port VPWR\n" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test well-tie-garbled-netlist {a subckt without .ends fails} -setup {
    set folder [scratch]
    set cells [netlist $folder ".subckt hand VGND VPWR\nC1 VGND VPWR 1f\n"]
} -body {
    lassign [well_tie $cells {} [case hand]] status report errors
    list $status $report [string match "*.subckt hand has no .ends\n" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

# TECHNOLOGY ERRORS
test well-tie-no-tech {a kit without the Magic technology file fails} -setup {
    set folder [scratch]
} -body {
    lassign [well_tie $cases/cases.spice [list PDK_ROOT $folder] [case hand]] status report errors
    list $status $report [string match "*technology file $folder/sky130A/libs.tech/magic/sky130A.tech: *" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test well-tie-garbled-tech {a contact value that is not a number fails} -setup {
    set folder [scratch]
    file mkdir $folder/sky130A/libs.tech/magic
    set file [open $folder/sky130A/libs.tech/magic/sky130A.tech w]
    puts $file "extract\n style ngspice\n resist (allli)/locali 12800\n contact ndc,nsc 185000\n\
        contact pdc,psc 585000\n contact mcon nine\nend"
    close $file
} -body {
    lassign [well_tie $cases/cases.spice [list PDK_ROOT $folder] [case hand]] status report errors
    list $status $report [string match "*contact mcon value 'nine' is not a number\n" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

file delete -force $cases
cleanupTests
