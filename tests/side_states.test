package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]
source [file join $root benches side_states.tcl]

set cases [file join $root tests cases side_states]
set work [scratch]

# the mux fixture with its text changed, read as a library
proc variant {name changes} {
    write_file $::work/$name.lib [string map $changes [read_file $::cases/mux2.lib]]
    char::verilog::library $::work/$name.lib
}

proc mux_cases {name changes} {
    side_states::cases [variant $name $changes] mux2
}

proc above {value} {
    expr {$value > 1}
}

# FIGURES
test side_states-ratio-share-past {105.1 ps against a 100 ps table is past the 5% bound} -body {
    above [side_states::ratio 0.1051 0.1]
} -result 1

test side_states-ratio-share-inside {104.9 ps against a 100 ps table is inside the 5% bound} -body {
    above [side_states::ratio 0.1049 0.1]
} -result 0

test side_states-ratio-floor-past {22.1 ps against a 20 ps table is past the 2 ps bound} -body {
    above [side_states::ratio 0.0221 0.02]
} -result 1

test side_states-ratio-floor-inside {21.9 ps against a 20 ps table is inside the 2 ps bound} -body {
    above [side_states::ratio 0.0219 0.02]
} -result 0

test side_states-ratio-value {the figure is the measured value over the bound} -body {
    format %.4f [side_states::ratio 0.21 0.1]
} -result 2.0000

# a -1000 ns table allows -950 ns, which is 4050 ns from the start of a 10000 ns ramp
test side_states-ratio-negative-past {-949 ns against a -1000 ns table is past the bound} -body {
    above [side_states::ratio -949 -1000 5000]
} -result 1

test side_states-ratio-negative-inside {-951 ns against a -1000 ns table is inside the bound} -body {
    format %.6f [side_states::ratio -951 -1000 5000]
} -result [format %.6f [expr {4049.0 / 4050.0}]]

test side_states-ratio-negative-measured {a negative delay against a positive table stays positive} -body {
    format %.4f [side_states::ratio -10 100 500]
} -result [format %.4f [expr {490.0 / 605.0}]]

test side_states-ratio-zero-slew {a slew of 0 can't be judged} -body {
    failure {side_states::ratio 0 0.02}
} -match glob -result {a measured 0 ns against a bound of 0.022* ns can't be judged, because one of them is not positive}

test side_states-ratio-nan {a nan figure fails} -body {
    failure {side_states::ratio nan 0.02}
} -result {the measured figure is 'nan', not a number}

test side_states-ratio-table-text {a table figure that is no number fails} -body {
    failure {side_states::ratio 0.02 x0.02}
} -result {the table figure is 'x0.02', not a number}

test side_states-greatest-second {the greater second value is chosen} -body {
    side_states::greatest {0.5 1.2}
} -result 1.2

test side_states-greatest-first {the greater first value is chosen} -body {
    side_states::greatest {1.2 0.5}
} -result 1.2

test side_states-greatest-empty {no value fails} -body {
    failure {side_states::greatest {}}
} -result {no figure to choose from}

# 2% of 0.4 V is 8 mV
test side_states-settled-low-inside {7.9 mV over a low rail is settled} -body {
    failure {side_states::settled 0.0079 0 0.4 "the output"}
} -result {no failure}

test side_states-settled-low-past {8.1 mV over a low rail is not} -body {
    failure {side_states::settled 0.0081 0 0.4 "the output"}
} -result {the output is at 0.0081 V, more than 2% of the supply from its rail at 0 V}

test side_states-settled-high-inside {7.9 mV under a high rail is settled} -body {
    failure {side_states::settled 0.3921 0.4 0.4 "the output"}
} -result {no failure}

test side_states-settled-high-past {8.1 mV under a high rail is not} -body {
    failure {side_states::settled 0.3919 0.4 0.4 "the output"}
} -result {the output is at 0.3919 V, more than 2% of the supply from its rail at 0.4 V}

# JUDGEMENT
set point {slew 1 load 0.001 cell_rise 0.1 rise_transition 0.02 cell_fall 0.1 fall_transition 0.02}
set positive [dict create input A output Y side {B 0} sense positive point $point]
set negative [dict create input A output Y side {B 1} sense negative point $point]
set slow_slew {rise {delay 0.1 slew 0.044} fall {delay 0.1 slew 0.02}}
set slow_delay {rise {delay 0.1 slew 0.02} fall {delay 0.21 slew 0.02}}

proc figures {cases measured} {
    lassign [side_states::judge $cases $measured] lines slew delay
    list [format %.4f $slew] [format %.4f $delay]
}

test side_states-judge-order {each figure is the greatest, whichever state comes first} -body {
    list [figures [list $positive $negative] [list $slow_slew $slow_delay]] \
        [figures [list $negative $positive] [list $slow_delay $slow_slew]]
} -result {{2.0000 2.0000} {2.0000 2.0000}}

test side_states-judge-edges {both edges count, whichever is the worse} -body {
    list [figures [list $positive] [list {rise {delay 0.1 slew 0.02} fall {delay 0.1 slew 0.044}}]] \
        [figures [list $positive] [list {rise {delay 0.21 slew 0.02} fall {delay 0.1 slew 0.02}}]]
} -result {{2.0000 0.9524} {0.9091 2.0000}}

test side_states-judge-lines {one line per state and edge, with no '=' for signoff to read} -body {
    lassign [side_states::judge [list $negative] [list $slow_delay]] lines
    list [llength $lines] [lsearch -all $lines *=*] [lindex $lines 0]
} -result {2 {} {A to Y with B 1 (negative), Y fall: delay 0.21 ns against 0.1 ns, ratio 2.0000,\
slew 0.02 ns against 0.02 ns, ratio 0.9091}}

test side_states-judge-negative-delay {a negative delay is judged from the start of the input ramp} -body {
    set early [dict replace $positive point [dict replace $point slew 3 cell_fall -1]]
    lassign [side_states::judge [list $early] [list {rise {delay 0.1 slew 0.02} fall {delay -0.99 slew 0.02}}]] \
        lines slew delay
    list [string match "*ratio * from the start of the input ramp,*" [lindex $lines 1]] [format %.4f $delay]
} -result [list 1 [format %.4f [expr {(3 / 1.2 - 0.99) / (3 / 1.2 - 0.95)}]]]

# SIDE STATES
set mux {(A0&!S) | (A1&S)}

test side_states-states-select {S moves X in two states of opposite sense} -body {
    side_states::states $mux {A0 A1 S} S
} -result {{{A0 0 A1 1} positive} {{A0 1 A1 0} negative}}

test side_states-states-data {A0 moves X only while S is low, following it} -body {
    side_states::states $mux {A0 A1 S} A0
} -result {{{A1 0 S 0} positive} {{A1 1 S 0} positive}}

test side_states-states-unknown-pin {a function that reads no input of the cell fails} -body {
    failure {side_states::states $mux {A0 A1} A0}
} -result {function '(A0&!S) | (A1&S)' reads S, which is no input of the cell}

# LIBERTY
test side_states-cases {every side state finds its group, S's both in the one non_unate group} -body {
    lmap case [mux_cases cases {}] {
        list [dict get $case input] [dict get $case side] [dict get $case sense] \
            [dict get $case point cell_rise]
    }
} -result {{A0 {A1 0 S 0} positive 0.21} {A0 {A1 1 S 0} positive 0.21} {A1 {A0 0 S 1} positive 0.21}\
{A1 {A0 1 S 1} positive 0.21} {S {A0 0 A1 1} positive 0.41} {S {A0 1 A1 0} negative 0.41}}

test side_states-point {the point is the largest index_1 and the smallest index_2} -body {
    dict get [lindex [mux_cases point {}] end] point
} -result {slew 2 load 0.0005 cell_rise 0.41 rise_transition 0.043 cell_fall 0.45 fall_transition 0.047}

test side_states-point-reversed {the point is found by value, not by place} -body {
    dict get [lindex [mux_cases reversed {
        {index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.31, 0.32", "0.41, 0.42")}
        {index_1 ("2, 0.1"); index_2 ("0.02, 0.0005"); values ("0.42, 0.41", "0.32, 0.31")}
    }] end] point cell_rise
} -result 0.41

test side_states-load-unit {the load unit of the fixture is 1 pF} -body {
    side_states::load_unit [char::verilog::library $cases/mux2.lib]
} -result 1e-12

test side_states-no-liberty {a missing Liberty file fails} -body {
    failure {char::verilog::library $work/missing.lib}
} -result {char: no Liberty missing.lib}

test side_states-no-cell {a cell that the Liberty lacks fails} -body {
    failure {side_states::cases [char::verilog::library $cases/mux2.lib] mux3}
} -result {tests/cases/side_states/mux2.lib: no cell mux3}

test side_states-uncovered {a state that no group covers fails} -body {
    failure {mux_cases uncovered {{timing_sense : non_unate;} {timing_sense : positive_unate;}}}
} -result {uncovered.lib: mux2 pin X has no timing group from S that covers a negative side state}

test side_states-two-groups {a state that two groups cover fails} -body {
    failure {mux_cases two {{/* extra */} {timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        cell_rise ("t") { index_1 ("2"); index_2 ("0.0005"); values ("0.2"); }
        rise_transition ("t") { index_1 ("2"); index_2 ("0.0005"); values ("0.06"); }
        cell_fall ("t") { index_1 ("2"); index_2 ("0.0005"); values ("0.45"); }
        fall_transition ("t") { index_1 ("2"); index_2 ("0.0005"); values ("0.047"); }
    }}}}
} -result {two.lib: mux2 pin X has 2 timing groups from S that cover a positive side state, and it must\
have one}

test side_states-when {a timing group with a when is refused} -body {
    failure {mux_cases when {{related_pin : "A1";} {related_pin : "A1"; when : "S";}}}
} -result {when.lib: the timing group of mux2 pin X from A1 has a when, which is not read here}

test side_states-timing-type {a timing group that is not combinational is refused} -body {
    failure {mux_cases edge {{timing_type : combinational;} {timing_type : rising_edge;}}}
} -result {edge.lib: the timing group of mux2 pin X from A0 is rising_edge, which is not read here}

test side_states-no-sense {a timing group with no timing_sense fails} -body {
    failure {mux_cases senseless {{related_pin : "A1";
                timing_sense : positive_unate;} {related_pin : "A1";}}}
} -result {senseless.lib: the timing group of mux2 pin X from A1 has no timing_sense}

test side_states-thresholds {a library that measures slew from 10% is refused} -body {
    failure {mux_cases threshold {{slew_lower_threshold_pct_rise : 20;} {slew_lower_threshold_pct_rise : 10;}}}
} -result {threshold.lib: slew_lower_threshold_pct_rise is 10, and this bench reads only 20}

test side_states-point-apart {tables of one group that end at other points fail} -body {
    failure {mux_cases apart {{index_1 ("0.1, 2"); index_2 ("0.0005, 0.02"); values ("0.037}
        {index_1 ("0.1, 3"); index_2 ("0.0005, 0.02"); values ("0.037}}}
} -result {apart.lib: fall_transition of mux2 pin X from S ends at slew 3 and load 0.0005, where the other\
tables of its group end at 2 and 0.0005}

test side_states-non-numeric {a table value that is no number fails} -body {
    failure {mux_cases text {{"0.41, 0.42"} {"0.41, x0.42"}}}
} -result {text.lib: values of cell_rise of mux2 pin X from S holds the non-numeric value 'x0.42'}

test side_states-load-unit-unknown {a load unit other than pF or fF fails} -body {
    failure {side_states::load_unit [variant nanofarad {{"pf"} {"nf"}}]}
} -result {nanofarad.lib: capacitive_load_unit is in nf, not pf or ff}

# DECK
set netlist_text ".subckt mux2 A0 A1 S VGND VNB VPB VPWR X\n.ends\n"

test side_states-ports-included {ports are found in an included netlist} -body {
    write_file $work/inner.spice $netlist_text
    write_file $work/outer.spice "* outer\n.include \"$work/inner.spice\"\n"
    side_states::ports $work/outer.spice mux2
} -result {A0 A1 S VGND VNB VPB VPWR X}

test side_states-ports-missing {a netlist without the cell fails} -body {
    failure {side_states::ports $work/outer.spice mux3}
} -result {outer.spice holds no subckt mux3}

proc mux_deck {ports} {
    side_states::deck cell mux2 ports $ports cases [mux_cases deck {}] vdd 0.4 abstol 1e-16 \
        header $::work/header.spice netlist $::work/inner.spice unit 1e-12
}

test side_states-deck {one copy, the characteriser's options, a step of a hundredth of the smallest figure and the smallest load} -body {
    set lines [split [mux_deck {A0 A1 S VGND VNB VPB VPWR X}] \n]
    list [llength [lsearch -all -regexp $lines {^x}]] \
        [lsearch -inline -regexp $lines {^\.option}] \
        [llength [lsearch -all -regexp $lines {^tran }]] \
        [lindex [lsearch -inline -regexp $lines {^tran }] 1] \
        [llength [lsearch -all -regexp $lines {^meas }]] \
        [lsort -unique [lsearch -all -inline -regexp $lines {^alterparam output_load }]]
} -result {1 {.option gmin=1e-21 abstol=1e-16 reltol=1e-4 chgtol=1e-18 method=gear itl1=1000000}\
6 2.3e-13 42 {{alterparam output_load = 5e-16}}}

test side_states-deck-unknown-port {a port that is no pin and no supply fails} -body {
    failure {mux_deck {A0 A1 S VGND VNB VPB VPWR X CLK}}
} -result {mux2 has port CLK, which is no pin of its Liberty}

test side_states-deck-missing-port {a pin that the netlist lacks fails} -body {
    failure {mux_deck {A0 A1 VGND VNB VPB VPWR X}}
} -result {mux2 has no port S in its netlist}

# NGSPICE LOGS
proc log_case {name} {
    file join $::cases $name
}

test side_states-measures {each named measure reads back} -body {
    side_states::measures [log_case clean_log.txt] {c0_start c0_slew_rise}
} -result {c0_start 3.358949e-07 c0_slew_rise 6.487246e-11}

test side_states-measures-garbled {a measure that is no number fails} -body {
    failure {side_states::measures [log_case garbled_log.txt] {c0_start c0_slew_rise}}
} -result {tests/cases/side_states/garbled_log.txt gives 'nan' for c0_slew_rise, not a number}

test side_states-measures-missing {a measure missing from the log fails} -body {
    failure {side_states::measures [log_case clean_log.txt] {c0_end}}
} -result {tests/cases/side_states/clean_log.txt gives no c0_end}

test side_states-log-clean {a log of a finished run passes} -body {
    failure {side_states::check_log [log_case clean_log.txt]}
} -result {no failure}

test side_states-log-fallback {a log where the operating point fell back fails} -body {
    failure {side_states::check_log [log_case fallback_log.txt]}
} -result {char: tests/cases/side_states/fallback_log.txt: Warning: Dynamic gmin stepping failed}

test side_states-log-transient-op {a transient op fails even when it finished} -body {
    failure {side_states::check_log [log_case transient_op_log.txt]}
} -result {tests/cases/side_states/transient_op_log.txt: Note: Transient op started}

test side_states-log-failed-measure {a failed measure fails} -body {
    failure {side_states::check_log [log_case failed_measure_log.txt]}
} -result {char: tests/cases/side_states/failed_measure_log.txt: Error: measure  c0_slew_rise  trig(TRIG) :\
out of interval}

test side_states-rails {an output that never reached its rail before its second edge fails} -body {
    set values {c0_start 0.001 c0_middle 0.39 c0_end 0.001}
    failure {side_states::measured [list $positive] $values 0.4}
} -result {A to Y with B 0 (positive), the output before its second edge is at 0.39 V, more than 2% of\
the supply from its rail at 0.4 V}

test side_states-ngspice-failure {an ngspice run that stops fails} -body {
    failure {side_states::simulate $work/broken "* broken\n.include \"$work/none.spice\"\n.end\n"}
} -result {char: ngspice failed in broken: child process exited abnormally}

# COMMAND
proc bench {args} {
    run [info nameofexecutable] $::root/benches/side_states.tcl {*}$args
}

test side_states-usage {a call without library and cell fails} -body {
    bench fr238
} -result {2 {usage: tclsh benches/side_states.tcl LIBRARY CELL
}}

test side_states-no-signoff {a call outside signoff fails} -body {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    try {
        bench fr238 fr238__mux2_1
    } finally {
        array set ::env $saved
    }
} -result {1 {side_states: SIGNOFF_CORNER is not set, so this is no signoff run
}}

# SIMULATION
# The split fixture holds the characteriser's own entries for each state of S at the point
# (build/char/fr238/tt_025C_1v80/mux2_1, copy 0 of the largest slew), and the today fixture
# the single non_unate group of the committed Liberty.
set netlist [file join $root build extracted fr238__mux2_1.spice]

# a figure whose measured value lies within 1% of its table entry
proc near_table {figure} {
    expr {abs($figure * 1.05 - 1) < 0.01}
}

test side_states-mux2_1-split {one group per sense holds every side state of mux2_1 at 1.8 V} -setup {
    lassign [run make -s -C $root build/extracted/fr238__mux2_1.spice] status errors
    if {$status != 0} {
        error "make could not extract fr238__mux2_1: $errors"
    }
    write_file $work/header.spice [join [list "* header" {*}[char::model_lines tt] \
        ".option gmin=1e-21" ".temp 25" ".param vdd=1.8"] \n]\n
} -body {
    set split [side_states::cases [char::verilog::library $cases/fr238__mux2_1_split.lib] fr238__mux2_1]
    set deck [side_states::deck cell fr238__mux2_1 ports [side_states::ports $netlist fr238__mux2_1] \
        cases $split vdd 1.8 abstol 1e-12 header $work/header.spice netlist $netlist unit 1e-12]
    set log [side_states::simulate $work/mux2_1 $deck]
    set measured [side_states::measured $split \
        [side_states::measures $log [side_states::names [llength $split]]] 1.8]
    lmap figure [figures $split $measured] {near_table $figure}
} -result {1 1}

test side_states-mux2_1-today {the single non_unate group fails on the faster state's slew} -body {
    set today [side_states::cases [char::verilog::library $cases/fr238__mux2_1_today.lib] fr238__mux2_1]
    lassign [figures $today $measured] slew delay
    list [above $slew] [format %.2f $slew] [near_table $delay]
} -result {1 2.07 1}

file delete -force $work
cleanupTests
