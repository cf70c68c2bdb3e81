package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]

proc case {name} {
    file join $::root tests cases verilog $name
}

proc timed {source typical slow output} {
    run [info nameofexecutable] $::root/char/verilog.tcl \
        [case $source] [case $typical] [case $slow] $output
}

proc contents {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc specify {path} {
    set lines [split [contents $path] \n]
    set first [lsearch $lines "    specify"]
    set last [lsearch $lines "    endspecify"]
    if {$first < 0 || $last < 0} {
        return {}
    }
    lmap line [lrange $lines $first+1 $last-1] {string trim $line}
}

# status, whether stderr is one line holding the message, and what was left in the folder
proc refused {message source typical slow} {
    lassign [timed $source $typical $slow $::folder/out.v] status errors
    list $status [string match "verilog: *$message*" $errors] \
        [llength [split [string trimright $errors \n] \n]] \
        [glob -nocomplain -tails -directory $::folder *]
}

# MODELS
test verilog-inverter {the model keeps all but its comment line and gets the centre delays} -setup {
    set folder [scratch]
} -body {
    set status [timed fr272__inv_1.v typical.lib slow.lib $folder/fr272__inv_1.v]
    list $status [contents $folder/fr272__inv_1.v]
} -cleanup {
    file delete -force $folder
} -result [list {0 {}} "// Written by char/verilog.tcl from [case fr272__inv_1.v],\
[case typical.lib] and [case slow.lib].
`timescale 1ns / 1ps
`celldefine
module fr272__inv_1 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    assign Y = ~A;
    specify
        (A => Y) = (0.133:0.133:0.333, 0.233:0.233:0.433);
    endspecify
endmodule
`endcelldefine
"]

test verilog-rise-above-fall {with rise slower than fall the two stay in order, one path per arc} -setup {
    set folder [scratch]
} -body {
    list [timed fr272__nand2_1.v typical.lib slow.lib $folder/fr272__nand2_1.v] \
        [specify $folder/fr272__nand2_1.v]
} -cleanup {
    file delete -force $folder
} -result {{0 {}} {{(A => Y) = (1.433:1.433:2.433, 1.133:1.133:2.133);}\
{(B => Y) = (1.533:1.533:2.533, 1.233:1.233:2.233);}}}

test verilog-corner-order {min and typ follow the typical file and max the slow one} -setup {
    set folder [scratch]
} -body {
    list [timed fr272__inv_1.v slow.lib typical.lib $folder/fr272__inv_1.v] \
        [specify $folder/fr272__inv_1.v]
} -cleanup {
    file delete -force $folder
} -result {{0 {}} {{(A => Y) = (0.333:0.333:0.133, 0.433:0.433:0.233);}}}

test verilog-first-line-code {a first line that is no comment is kept} -setup {
    set folder [scratch]
} -body {
    list [timed fr272__nand2_1.v typical.lib slow.lib $folder/fr272__nand2_1.v] \
        [lrange [split [contents $folder/fr272__nand2_1.v] \n] 1 2]
} -cleanup {
    file delete -force $folder
} -result {{0 {}} {{`timescale 1ns / 1ps} `celldefine}}

test verilog-tap {a cell with no arc gets no specify block} -setup {
    set folder [scratch]
} -body {
    set status [timed fr272__tap_1.v typical.lib slow.lib $folder/fr272__tap_1.v]
    set lines [split [contents $folder/fr272__tap_1.v] \n]
    list $status [lrange $lines 1 end] [lsearch -all -glob $lines *specify*]
} -cleanup {
    file delete -force $folder
} -result {{0 {}} {{`timescale 1ns / 1ps} `celldefine {module fr272__tap_1 (} {`ifdef USE_POWER_PINS}\
{    inout VPWR,} {    inout VGND} `endif {);} endmodule `endcelldefine {}} {}}

# The default is that of a wider cell that the file does not hold; the inverter's
# tables end at 0.2 ns, as the limit on its input says.
test verilog-slew-limits {the slew limits that the Liberty writer adds are read past} -setup {
    set folder [scratch]
    set text [string map [list \
        "time_unit : \"1ns\";" "time_unit : \"1ns\";\n    default_max_transition : 0.4;"] \
        [contents [case typical.lib]]]
    # the first input pin is the inverter's
    regsub {capacitance : 0.0015;} $text "&\n            max_transition : 0.2;" text
    set file [open $folder/limits.lib w]
    puts -nonewline $file $text
    close $file
} -body {
    set status [run [info nameofexecutable] $root/char/verilog.tcl [case fr272__inv_1.v] \
        $folder/limits.lib [case slow.lib] $folder/fr272__inv_1.v]
    list [regexp -all -line {^ +(default_)?max_transition : } $text] $status \
        [specify $folder/fr272__inv_1.v]
} -cleanup {
    file delete -force $folder
} -result {2 {0 {}} {{(A => Y) = (0.133:0.133:0.333, 0.233:0.233:0.433);}}}

# TWO SENSES
# The NAND's second group is turned into a positive group from A, as a mux select has, with
# its typical fall lowered under the first group's, so each edge keeps the slower group.
proc two_groups {name sense} {
    foreach file {typical slow} {
        set text [contents [case $file.lib]]
        regsub "related_pin : \"B\";\n( +)timing_sense : negative_unate;" $text \
            "related_pin : \"A\";\n\\1timing_sense : $sense;" text
        set text [string map {"1.231, 1.232, 1.233" "1.031, 1.032, 1.033"} $text]
        set file [open $::folder/$name.$file.lib w]
        puts -nonewline $file $text
        close $file
    }
    run [info nameofexecutable] $::root/char/verilog.tcl [case fr272__nand2_1.v] \
        $::folder/$name.typical.lib $::folder/$name.slow.lib $::folder/$name.v
}

test verilog-two-senses {a pin with a group of each sense gets one path with the slower group of each edge} -setup {
    set folder [scratch]
} -body {
    list [two_groups senses positive_unate] [specify $folder/senses.v]
} -cleanup {
    file delete -force $folder
} -result {{0 {}} {{(A => Y) = (1.533:1.533:2.533, 1.133:1.133:2.233);}}}

test verilog-two-same-sense {two groups of one sense from a pin fail and write nothing} -setup {
    set folder [scratch]
} -body {
    lassign [two_groups same negative_unate] status errors
    list $status [string match "verilog: *fr272__nand2_1 arc A to Y appears more than once as negative_unate*" \
        $errors] [file exists $folder/same.v]
} -cleanup {
    file delete -force $folder
} -result {1 1 0}

test verilog-no-sense {a timing group with no timing_sense fails and writes nothing} -setup {
    set folder [scratch]
    set text [contents [case typical.lib]]
    regsub {timing_sense : negative_unate;} $text {} text
    set file [open $folder/no_sense.lib w]
    puts -nonewline $file $text
    close $file
} -body {
    lassign [run [info nameofexecutable] $root/char/verilog.tcl [case fr272__inv_1.v] \
        $folder/no_sense.lib [case slow.lib] $folder/out.v] status errors
    list $status [string match "verilog: *fr272__inv_1 arc A to Y has 0 timing_sense attributes, not one*" \
        $errors] [file exists $folder/out.v]
} -cleanup {
    file delete -force $folder
} -result {1 1 0}

# FAILURES
test verilog-missing-source {a missing model fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "no such file [case fr272__nor2_1.v]" fr272__nor2_1.v typical.lib slow.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-missing-liberty {a missing Liberty file fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "no such file [case fast.lib]" fr272__inv_1.v typical.lib fast.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-garbled {an attribute with no colon fails with its line and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "[case garbled.lib]:23: expected (, found 'input'" fr272__inv_1.v typical.lib garbled.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-truncated {a Liberty file cut off inside a group fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "[case truncated.lib]: file ends inside a group" fr272__inv_1.v truncated.lib slow.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-missing-cell {a cell that the typical file lacks fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "[case typical.lib]: no cell fr272__buf_1" fr272__buf_1.v typical.lib slow.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-cell-in-typical-only {a cell that the slow file lacks fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "[case one_arc.lib]: no cell fr272__inv_1" fr272__inv_1.v typical.lib one_arc.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-arc-in-typical-only {an arc that the slow file lacks fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "[case one_arc.lib] has no arc from B to Y of fr272__nand2_1" \
        fr272__nand2_1.v typical.lib one_arc.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-arc-in-slow-only {an arc that the typical file lacks fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "[case one_arc.lib] has no arc from B to Y of fr272__nand2_1" \
        fr272__nand2_1.v one_arc.lib slow.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-four-rows {a 4 x 5 table fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "[case four_rows.lib]: cell_rise of fr272__inv_1 arc A to Y is 4 x 5, not 5 x 5" \
        fr272__inv_1.v typical.lib four_rows.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-short-row {a row with fewer values than index_2 fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "[case short_row.lib]: values of cell_fall of fr272__inv_1 arc A to Y has a row of 4\
        for 5 index_2 entries" fr272__inv_1.v typical.lib short_row.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-non-numeric {a value that is no number fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "[case non_numeric.lib]: values of cell_fall of fr272__inv_1 arc A to Y holds\
        the non-numeric value '0.41x2'" fr272__inv_1.v typical.lib non_numeric.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-negative {a negative centre delay fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "[case negative.lib]: the centre of cell_fall from A to Y is negative (-0.433)" \
        fr272__inv_1.v typical.lib negative.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-time-unit {a Liberty file in another time unit fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "[case time_ps.lib]: time_unit is 1ps, not 1ns" fr272__inv_1.v typical.lib time_ps.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-module-name {a module named unlike its cell fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "[case fr272__inv_2.v] holds module fr272__inv_1, not fr272__inv_2" \
        fr272__inv_2.v typical.lib slow.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-timescale {a model with no timescale fails and writes nothing} -setup {
    set folder [scratch]
} -body {
    refused "[case fr272__inv_3.v] sets no `timescale 1ns" fr272__inv_3.v typical.lib slow.lib
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {}}

test verilog-arguments {the wrong number of arguments exits with status 2 and writes nothing} -setup {
    set folder [scratch]
} -body {
    lassign [run [info nameofexecutable] $root/char/verilog.tcl \
        [case fr272__inv_1.v] [case typical.lib] $folder/out.v] status errors
    list $status [string match {usage: *} $errors] [glob -nocomplain -tails -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {2 1 {}}

cleanupTests
