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

# an empty netlist leaves SIGNOFF_NETLIST unset
proc bench {netlist args} {
    set saved [array get ::env SIGNOFF_NETLIST]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    if {$netlist ne ""} {
        set ::env(SIGNOFF_NETLIST) $netlist
    }
    close [file tempfile report]
    try {
        lassign [run $::python $::root/benches/hvtp.py {*}$args > $report] status errors
        set file [open $report]
        set text [read $file]
        close $file
    } finally {
        file delete $report
        unset -nocomplain ::env(SIGNOFF_NETLIST)
        array set ::env $saved
    }
    list $status [string trimright $text \n] $errors
}

# one nfet and the given number of pfets, each on a continued line
proc subckt {name pfets} {
    set text ".subckt $name A VGND VNB VPB VPWR Y\n"
    append text "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15\n"
    for {set index 1} {$index <= $pfets} {incr index} {
        append text "X$index Y A VPWR VPB sky130_fd_pr__pfet_01v8\n+ w=0.75 l=0.15\n"
    }
    append text "C1 A Y 1e-17\n.ends $name\n"
}

proc netlist {folder text} {
    set file [open $folder/cells.spice w]
    puts -nonewline $file $text
    close $file
    return $folder/cells.spice
}

set decks [scratch]
set cells [netlist $decks "* the generated cases\n[subckt limit_below 1][subckt two_near_gates 2][subckt gate_and_area 1]"]

# GENERATED CASES
test hvtp-cases {the generator writes one GDS per case} -body {
    list [run $python $root/tests/cases/hvtp_cases.py $cases] \
        [lsort [glob -nocomplain -tails -directory $cases *]]
} -result {{0 {}} {across_strip.gds area_limit.gds area_over.gds area_under.gds block_clear.gds block_near.gds block_no_gate.gds block_no_hvtp.gds block_sliver.gds far_gate_first.gds gate_and_area.gds inside_strip.gds large_shape_first.gds limit_below.gds limit_side.gds near_below.gds near_below_coarse.gds near_corner.gds near_gate_first.gds near_side.gds no_boundary.gds no_gate.gds no_hvtp.gds small_shape_first.gds touching_strip.gds two_near_gates.gds}}

test hvtp-limit-below {a gate top exactly 0.18 um below the strip passes} -body {
    hvtp [case limit_below]
} -result {0 {pass limit_below: least gate-to-hvtp distance 0.180 um, least hvtp area 0.5244 um2} {}}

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
} -result {0 {pass limit_side: least gate-to-hvtp distance 0.180 um, least hvtp area 0.5244 um2} {}}

test hvtp-near-gate-first {of two gates the nearer one is reported when it comes first} -body {
    hvtp [case near_gate_first]
} -result {0 {pass near_gate_first: least gate-to-hvtp distance 0.200 um, least hvtp area 0.5244 um2} {}}

test hvtp-far-gate-first {of two gates the nearer one is reported when it comes second} -body {
    hvtp [case far_gate_first]
} -result {0 {pass far_gate_first: least gate-to-hvtp distance 0.200 um, least hvtp area 0.5244 um2} {}}

test hvtp-no-gate {a cell without a pfet gate passes and says so} -body {
    hvtp [case no_gate]
} -result {0 {pass no_gate: no pfet gate, least hvtp area 0.5244 um2} {}}

test hvtp-coarse-unit {distances follow the database unit of the file} -body {
    hvtp [case near_below_coarse]
} -result {1 {fail near_below_coarse: gate at (0.600,1.600;0.750,2.355) 0.1750 um from hvtp} {}}

# COUNTING
test hvtp-two-near-gates {each of two gates too near the strip fails on its own line} -body {
    hvtp [case two_near_gates]
} -result {1 {fail two_near_gates: gate at (0.300,1.600;0.450,2.355) 0.1750 um from hvtp
fail two_near_gates: gate at (0.900,1.600;1.050,2.360) 0.1700 um from hvtp} {}}

test hvtp-gate-and-area {a gate too near and an hvtp shape too small both fail} -body {
    hvtp [case gate_and_area]
} -result {1 {fail gate_and_area: gate at (0.300,1.600;0.450,2.355) 0.1750 um from hvtp
fail gate_and_area: hvtp shape at (0.000,2.530;0.695,2.910) 0.2641 um2, under 0.265 um2} {}}

# HVTP AREA
test hvtp-area-under {a lone hvtp shape of 0.2641 um2 fails} -body {
    hvtp [case area_under]
} -result {1 {fail area_under: hvtp shape at (0.000,2.530;0.695,2.910) 0.2641 um2, under 0.265 um2} {}}

test hvtp-area-limit {a lone hvtp shape of exactly 0.265 um2 passes} -body {
    hvtp [case area_limit]
} -result {0 {pass area_limit: no pfet gate, least hvtp area 0.2650 um2} {}}

test hvtp-area-over {a lone hvtp shape of 0.266 um2 passes} -body {
    hvtp [case area_over]
} -result {0 {pass area_over: no pfet gate, least hvtp area 0.2660 um2} {}}

test hvtp-small-shape-first {of two hvtp shapes the smaller is reported when it comes first} -body {
    hvtp [case small_shape_first]
} -result {0 {pass small_shape_first: no pfet gate, least hvtp area 0.3000 um2} {}}

test hvtp-large-shape-first {of two hvtp shapes the smaller is reported when it comes second} -body {
    hvtp [case large_shape_first]
} -result {0 {pass large_shape_first: no pfet gate, least hvtp area 0.3000 um2} {}}

# INPUT ERRORS
test hvtp-no-hvtp {a tall cell without hvtp fails and says so} -body {
    lassign [hvtp [case no_hvtp]] status report errors
    list $status $report [string match "*no_hvtp.gds: cell no_hvtp has no hvtp on 78/44*" $errors]
} -result {1 {} 1}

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
} -result {1 {} {usage: hvtp_check.py [--block] GDS...
}}

test hvtp-one-bad-file {a missing file fails the run even after a cell that passes} -setup {
    set folder [scratch]
} -body {
    lassign [hvtp [case limit_below] $folder/no_such_cell.gds] status report errors
    list $status $report [string match "*$folder/no_such_cell.gds: no such file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {pass limit_below: least gate-to-hvtp distance 0.180 um, least hvtp area 0.5244 um2} 1}

# BLOCKS
test hvtp-block-clear {a two-row block whose gates keep 0.18 um from the shared strip passes} -body {
    hvtp --block [case block_clear]
} -result {0 {pass block_clear: 6 pfet gates, least gate-to-hvtp distance 0.180 um, least hvtp area 1.0488 um2} {}}

test hvtp-block-near {a gate 0.175 um from the strip in the flipped row fails where it stands} -body {
    hvtp --block [case block_near]
} -result {1 {fail block_near: gate at (1.980,3.085;2.130,3.840) 0.1750 um from hvtp} {}}

test hvtp-block-sliver {an hvtp sliver of 0.2641 um2 beside the rows fails} -body {
    hvtp --block [case block_sliver]
} -result {1 {fail block_sliver: hvtp shape at (3.200,2.530;3.895,2.910) 0.2641 um2, under 0.265 um2} {}}

test hvtp-block-no-hvtp {a block without hvtp fails and says so} -body {
    lassign [hvtp --block [case block_no_hvtp]] status report errors
    list $status $report [string match "*block_no_hvtp.gds: block block_no_hvtp has no hvtp on 78/44*" $errors]
} -result {1 {} 1}

test hvtp-block-no-gate {a block without a pfet gate fails and says so} -body {
    lassign [hvtp --block [case block_no_gate]] status report errors
    list $status $report [string match "*block_no_gate.gds: block block_no_gate has no pfet gate*" $errors]
} -result {1 {} 1}

test hvtp-block-missing-file {a missing block fails and is named} -setup {
    set folder [scratch]
} -body {
    lassign [hvtp --block $folder/no_such_block.gds] status report errors
    list $status $report [string match "*$folder/no_such_block.gds: no such file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test hvtp-block-garbled-file {a block of junk bytes fails and is named} -setup {
    set folder [scratch]
    set file [open $folder/garbled.gds wb]
    puts -nonewline $file [binary format H* 0006000200ff13370042deadbeef]
    close $file
} -body {
    lassign [hvtp --block $folder/garbled.gds] status report errors
    list $status $report [string match "*$folder/garbled.gds: *" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test hvtp-block-as-cell {the cell check refuses a block two rows high} -body {
    lassign [hvtp [case block_clear]] status report errors
    list $status $report [string match "*block_clear.gds: cell block_clear is 5.440 um high*" $errors]
} -result {1 {} 1}

# BENCH
test hvtp-bench-clean {a clean cell whose netlist holds its pfet prints no violations} -body {
    bench $cells [case limit_below]
} -result {0 {violations = 0} {}}

test hvtp-bench-two-near-gates {a cell with two violations prints its count and both lines} -body {
    bench $cells [case two_near_gates]
} -result {0 {violations = 2} {fail two_near_gates: gate at (0.300,1.600;0.450,2.355) 0.1750 um from hvtp
fail two_near_gates: gate at (0.900,1.600;1.050,2.360) 0.1700 um from hvtp
}}

test hvtp-bench-gate-and-area {a gate violation and an area violation count two} -body {
    lassign [bench $cells [case gate_and_area]] status report
    list $status $report
} -result {0 {violations = 2}}

test hvtp-bench-included {a netlist that only includes the cell's netlist is followed} -setup {
    set folder [scratch]
    set wrapper [netlist $folder ".include \"$cells\"\n"]
} -body {
    bench $wrapper [case limit_below]
} -cleanup {
    file delete -force $folder
} -result {0 {violations = 0} {}}

test hvtp-bench-pfet-count {a netlist with another number of pfets than the layout fails} -setup {
    set folder [scratch]
    set other [netlist $folder [subckt limit_below 2]]
} -body {
    lassign [bench $other [case limit_below]] status report errors
    list $status $report [string match "*subckt limit_below holds 2 pfets, but *limit_below.gds has 1 pfet gates\n" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test hvtp-bench-no-netlist {a run without SIGNOFF_NETLIST fails} -body {
    bench {} [case limit_below]
} -result {1 {} {hvtp: SIGNOFF_NETLIST is not set
}}

test hvtp-bench-missing-netlist {a netlist that does not exist fails and is named} -setup {
    set folder [scratch]
} -body {
    lassign [bench $folder/cells.spice [case limit_below]] status report errors
    list $status $report [string match "*netlist $folder/cells.spice: *No such file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test hvtp-bench-missing-include {an included netlist that does not exist fails and is named} -setup {
    set folder [scratch]
    set wrapper [netlist $folder ".include missing.spice\n"]
} -body {
    lassign [bench $wrapper [case limit_below]] status report errors
    list $status $report [string match "*netlist $folder/missing.spice: *No such file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test hvtp-bench-other-cell {a netlist without the cell's subckt fails} -body {
    lassign [bench $cells [case near_below]] status report errors
    list $status $report [string match "*netlist $cells has no subckt near_below\n" $errors]
} -result {1 {} 1}

test hvtp-bench-no-ends {a subckt without .ends fails} -setup {
    set folder [scratch]
    set garbled [netlist $folder [string map {".ends limit_below\n" ""} [subckt limit_below 1]]]
} -body {
    lassign [bench $garbled [case limit_below]] status report errors
    list $status $report [string match "*.subckt limit_below has no .ends\n" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test hvtp-bench-no-subckt {an .ends without .subckt fails} -setup {
    set folder [scratch]
    set garbled [netlist $folder "[subckt limit_below 1].ends limit_below\n"]
} -body {
    lassign [bench $garbled [case limit_below]] status report errors
    list $status $report [string match "*.ends without .subckt\n" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test hvtp-bench-missing-file {a missing GDS fails and is named} -setup {
    set folder [scratch]
} -body {
    lassign [bench $cells $folder/no_such_cell.gds] status report errors
    list $status $report [string match "*$folder/no_such_cell.gds: no such file*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test hvtp-bench-garbled-file {a file of junk bytes fails and is named} -setup {
    set folder [scratch]
    set file [open $folder/garbled.gds wb]
    puts -nonewline $file [binary format H* 0006000200ff13370042deadbeef]
    close $file
} -body {
    lassign [bench $cells $folder/garbled.gds] status report errors
    list $status $report [string match "*$folder/garbled.gds: *" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test hvtp-bench-no-hvtp {a cell without hvtp fails rather than counting} -body {
    lassign [bench $cells [case no_hvtp]] status report errors
    list $status $report [string match "*cell no_hvtp has no hvtp on 78/44*" $errors]
} -result {1 {} 1}

test hvtp-bench-no-arguments {a run without a GDS fails with its usage} -body {
    bench $cells
} -result {1 {} {usage: hvtp.py GDS
}}

# BUILT CELLS
# make tall runs first, so the check never reads a GDS older than its cell script
test hvtp-built-cells {the built inv_1 and tap_1 pass} -body {
    lassign [run make -C $root tall] status errors
    if {$status != 0} {
        error "make tall failed, so the built cells cannot be checked: $errors"
    }
    hvtp $root/build/fr272/gds/fr272__inv_1.gds $root/build/fr272/gds/fr272__tap_1.gds
} -result {0 {pass fr272__inv_1: least gate-to-hvtp distance 0.295 um, least hvtp area 0.5244 um2
pass fr272__tap_1: no pfet gate, least hvtp area 0.7636 um2} {}}

test hvtp-bench-built {the bench passes the built inv_1 against its extracted netlist} -setup {
    lassign [run make -s -C $root build/extracted/fr272__inv_1.spice] status errors
    if {$status != 0} {
        error "make could not extract fr272__inv_1: $errors"
    }
} -body {
    bench $root/build/extracted/fr272__inv_1.spice $root/build/fr272/gds/fr272__inv_1.gds
} -result {0 {violations = 0} {}}

file delete -force $cases $decks
cleanupTests
