package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]
source [file join $root char characterise.tcl]
source [file join $root char liberty.tcl]

set cases [file join $root tests cases char]
set work [scratch]
set inverter [file join $root cells inv_1 inv_1.char.tcl]
set netlist [file join $root build extracted fr272__inv_1.spice]
set lef [file join $root lef fr272 fr272__inv_1.lef]

# each number within 1% of its expected figure, a zero within 0.01
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        set tolerance [expr {$want == 0 ? 0.01 : 0.01 * abs($want)}]
        if {![string is double -strict $have] || abs($have - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near

# RC REFERENCE
# tau = 10 kOhm x 10 fF = 100 ps.  Past a ramp of length T the output is
# V [1 - K e^{-t/tau}] with K = (tau/T)(e^{T/tau} - 1), so the delay is tau ln 2K - T/2,
# and the slew is tau ln 4 when 20% also lies past the ramp.  The deck works out both edges.
test char-rc-run {the RC deck runs and its four columns read back} -body {
    file mkdir $work/rc
    file copy $cases/rc.sp $work/rc
    set here [pwd]
    cd $work/rc
    try {
        set status [run ngspice -b rc.sp > ngspice.log]
    } finally {
        cd $here
    }
    set rc [char::read_wrdata $work/rc/rc.txt {v(in) v(out) i(vsupply)}]
    list $status [dict keys $rc]
} -result {{0 {}} {time v(in) v(out) i(vsupply)}}

test char-rc-rise {a 10 ps ramp into 100 ps gives the hand-worked delay and slew} -body {
    set times [dict get $rc time]
    list [char::delay $times [dict get $rc v(in)] [dict get $rc v(out)] 1.8 rise rise 0] \
        [char::slew $times [dict get $rc v(out)] 1.8 rise 0]
} -match near -result {69.356e-12 138.629e-12}

test char-rc-fall {a 100 ps ramp into 100 ps, measured as falling, gives the fall figures} -body {
    set times [dict get $rc time]
    list [char::delay $times [dict get $rc v(in)] [dict get $rc v(out)] 1.8 fall fall 1.5e-9] \
        [char::slew $times [dict get $rc v(out)] 1.8 fall 1.5e-9]
} -match near -result {73.447e-12 144.400e-12}

# the result is the energy less C V^2 as a share of C V^2, then the charge over V
test char-rc-charge {charging C to V draws C V^2 from the supply and a charge of C V} -body {
    set charge [expr {-[char::integral [dict get $rc time] [dict get $rc i(vsupply)] 0 1.5e-9]}]
    set energy [expr {1.8 * $charge}]
    list [expr {($energy - 32.4e-15) / 32.4e-15}] [expr {$charge / 1.8}]
} -match near -result {0 10e-15}

# SIDE STATES
# numbers to four digits, in nested lists
proc digits {value} {
    if {[string is double -strict $value]} {
        return [format %.4g $value]
    }
    if {[llength $value] < 2 && $value eq [lindex $value 0]} {
        return $value
    }
    lmap item $value {digits $item}
}

test char-worst-second {the slower second entry gives its delay and energy, and the larger slew} -body {
    digits [char::worst {{{B 0} 20e-12 15e-12 3e-15} {{B 1} 31e-12 22e-12 5e-15}}]
} -result {{B 1} 3.1e-11 2.2e-11 5e-15}

test char-worst-first {the slower first entry gives its delay and energy, and the larger slew} -body {
    digits [char::worst {{{B 1} 31e-12 22e-12 5e-15} {{B 0} 20e-12 15e-12 3e-15}}]
} -result {{B 1} 3.1e-11 2.2e-11 5e-15}

test char-worst-slew-of-faster-second {the faster second entry's larger slew is kept with the slower delay} -body {
    digits [char::worst {{{B 0} 31e-12 15e-12 5e-15} {{B 1} 20e-12 22e-12 3e-15}}]
} -result {{B 0} 3.1e-11 2.2e-11 5e-15}

test char-worst-slew-of-faster-first {the faster first entry's larger slew is kept with the slower delay} -body {
    digits [char::worst {{{B 1} 20e-12 22e-12 3e-15} {{B 0} 31e-12 15e-12 5e-15}}]
} -result {{B 0} 3.1e-11 2.2e-11 5e-15}

test char-worst-equal {of two equal delays the first entry's energy is kept} -body {
    digits [char::worst {{{B 0} 25e-12 15e-12 3e-15} {{B 1} 25e-12 22e-12 5e-15}}]
} -result {{B 0} 2.5e-11 2.2e-11 3e-15}

test char-worst-empty {no side state fails} -body {
    failure {char::worst {}}
} -result {char: no side state to choose from}

# Two side states of one sense and one of the other, at one slew and two loads.  Each edge
# holds {delay slew energy} rows; the second state is slower into the first load and the
# first into the second, and the first has the larger slews.
proc edges {rise_rows fall_rows} {
    dict create rise [dict create input_edge rise slew 10e-12 capacitance 1e-15 rows $rise_rows] \
        fall [dict create input_edge fall slew 10e-12 capacitance 1e-15 rows $fall_rows]
}
set measured [dict create {A X 0} [list \
    [list {B 0 C 0} [edges {{20e-12 40e-12 1e-15} {60e-12 90e-12 2e-15}} {{10e-12 30e-12 1e-15} {30e-12 70e-12 2e-15}}]] \
    [list {B 1 C 1} [edges {{25e-12 20e-12 3e-15} {50e-12 80e-12 4e-15}} {{15e-12 25e-12 3e-15} {20e-12 60e-12 4e-15}}]] \
    [list {B 0 C 1} [edges {{90e-12 95e-12 9e-15} {99e-12 99e-12 9e-15}} {{90e-12 95e-12 9e-15} {99e-12 99e-12 9e-15}}]]]]

test char-group-tables {a group keeps the slowest delay with its energy and the largest slew of its own states} -body {
    lassign [char::group_tables $measured A X {{B 0 C 0} {B 1 C 1}} 1 {1e-15 2e-15} fr272__cell] slews tables
    digits [list $slews {*}[lmap table {cell_rise rise_transition rise_power cell_fall fall_transition fall_power} {
        dict get $tables $table
    }]]
} -result {1e-11 {{2.5e-11 6e-11}} {{4e-11 9e-11}} {{3e-15 2e-15}} {{1.5e-11 3e-11}} {{3e-11 7e-11}} {{3e-15 2e-15}}}

test char-group-tables-other-sense {a group of one state reads that state alone} -body {
    lassign [char::group_tables $measured A X {{B 0 C 1}} 1 {1e-15 2e-15} fr272__cell] slews tables
    digits [dict get $tables rise_transition]
} -result {{9.5e-11 9.9e-11}}

test char-group-tables-missing-state {a state of the group that was not simulated fails} -body {
    failure {char::group_tables $measured A X {{B 0 C 0} {B 1 C 0}} 1 {1e-15 2e-15} fr272__cell}
} -result {char: fr272__cell: 1 of 2 side states of A to X ran at slew 0}

# CHARACTERISATION
test char-inv {a short run of inv_1 gives one negative-unate arc slowing with load} -setup {
    lassign [run make -s -C $root build/extracted/fr272__inv_1.spice] status errors
    if {$status != 0} {
        error "make could not extract fr272__inv_1: $errors"
    }
} -body {
    set result [char::characterise cell fr272__inv_1 corner tt_025C_1v80 record $inverter \
        netlist $netlist folder $work/inv slews 20e-12 loads {1e-15 2e-15 4e-15}]
    set arc [lindex [dict get $result arcs] 0]
    set slowing {}
    foreach table {cell_rise cell_fall} {
        set delays [lindex [dict get $arc tables $table] 0]
        lappend slowing [expr {$delays eq [lsort -real -unique $delays]}]
    }
    list [dict get $result cell] [llength [dict get $result arcs]] [dict get $arc sense] \
        [llength [dict get $arc slews]] {*}$slowing
} -result {fr272__inv_1 1 negative_unate 1 1 1}

# DECKS
proc deck_lines {corner args} {
    set setup [char::deck cell fr272__inv_1 netlist $::netlist corner $corner \
        record [char::read_record $::inverter] {*}$args]
    split [dict get $setup text] \n
}

test char-deck-leakage {the leakage deck holds one copy, an operating point per state and the iteration limit} -body {
    set lines [deck_lines ss_n40C_0v40 part leakage]
    list [llength [lsearch -all -regexp $lines {^x[0-9]+ }]] [llength [lsearch -all $lines op]] \
        [llength [lsearch -all -regexp $lines {^tran }]] \
        [llength [lsearch -all -regexp $lines {^\.option .* itl1=1000000$}]]
} -result {1 2 0 1}

test char-deck-transients {the transient deck holds five copies and no operating point of its own} -body {
    set lines [deck_lines ss_n40C_0v40]
    list [llength [lsearch -all -regexp $lines {^x[0-9]+ }]] [llength [lsearch -all $lines op]] \
        [llength [lsearch -all -regexp $lines {itl1}]]
} -result {5 0 0}

test char-deck-hold {a transient holds its start state 60 estimated delays at 0.4 V and none at 1.8 V} -body {
    lmap corner {tt_025C_0v40 tt_025C_1v80} {
        lsearch -inline -regexp [deck_lines $corner] {^let lead = }
    }
} -result {{let lead = ramp + unit * 60} {let lead = ramp + unit * 0}}

test char-deck-part {a deck of an unknown part fails} -body {
    failure {deck_lines tt_025C_0v40 part leak}
} -result {char: no deck part leak}

# GARBLED OUTPUT
set good " time v(in) v(out)\n 0 0 1.8\n 1e-9 0.9 1.8\n 2e-9 1.8 0\n"

proc wrdata {name text} {
    write_file $::work/$name $text
    failure {char::read_wrdata $::work/$name {v(in) v(out)}}
}

test char-wrdata-good {a well-formed file reads back by column} -body {
    write_file $work/good.txt $good
    char::read_wrdata $work/good.txt {v(in) v(out)}
} -result {time {0 1e-9 2e-9} v(in) {0 0.9 1.8} v(out) {1.8 1.8 0}}

test char-wrdata-empty {an empty file fails} -body {
    wrdata empty.txt ""
} -result {char: empty.txt holds 0 lines, too few for a transient}

test char-wrdata-header {a file of only the header fails} -body {
    wrdata header.txt " time v(in) v(out)\n"
} -result {char: header.txt holds 1 lines, too few for a transient}

test char-wrdata-truncated {a last row cut short fails} -body {
    wrdata truncated.txt [string range $good 0 end-3]
} -result {char: truncated.txt line 4 has 2 fields, expected 3}

test char-wrdata-text {a field that is no number fails} -body {
    wrdata text.txt [string map {"0.9 1.8" "0.9 x1.8"} $good]
} -result {char: text.txt line 3 has 'x1.8', not a number}

test char-wrdata-nan {a nan field fails} -body {
    wrdata nan.txt [string map {"0.9 1.8" "nan 1.8"} $good]
} -result {char: nan.txt line 3 has 'nan', not a number}

test char-wrdata-columns {a header naming other vectors fails} -body {
    wrdata columns.txt [string map {v(out) v(y)} $good]
} -result {char: columns.txt has columns 'time v(in) v(y)', expected 'time v(in) v(out)'}

test char-wrdata-backwards {a row going back in time fails} -body {
    wrdata backwards.txt [string map {2e-9 0.5e-9} $good]
} -result {char: backwards.txt line 4 goes back in time}

test char-wrdata-missing {a missing file fails} -body {
    failure {char::read_wrdata $work/missing.txt {v(in) v(out)}}
} -result {char: no simulation output missing.txt}

test char-op-rows {an operating point of two rows fails} -body {
    write_file $work/op.txt " vgnd v(in) v(out)\n 0 0 1.8\n 0 1.8 0\n"
    failure {char::read_op $work/op.txt {v(in) v(out)}}
} -result {char: op.txt holds 3 lines, expected a header and one row}

# a log as ngspice leaves it, with lines of its own before the count of rows
proc ngspice_log {name lines} {
    set text "\nNote: Compatibility modes selected: hs a\n\n\nCircuit: * char fr272__inv_1\n\n"
    append text "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n"
    foreach line $lines {
        append text $line\n
    }
    append text "No. of Data Rows : 9042\nngspice-45 done\n"
    write_file $::work/$name $text
    failure {char::check_log $::work/$name}
}

test char-log-good {a log of a finished run passes} -body {
    ngspice_log good.log {"Using SPARSE 1.3 as Direct Linear Solver"}
} -result {no failure}

test char-log-error {a log with an error line fails on that line} -body {
    ngspice_log error.log {"Error: unknown subckt: x0 in_a vgnd vnb vpb0 vpwr0 out0_y fr272__inv_1"}
} -result {char: error.log: Error: unknown subckt: x0 in_a vgnd vnb vpb0 vpwr0 out0_y fr272__inv_1}

test char-log-measure {a log with a failed measurement fails on that line} -body {
    ngspice_log measure.log {" meas tran est_first trig v(in_A) val=0.9 rise=1 targ v(out2_Y) val=0.9 fall=1 failed!"}
} -result {char: measure.log: meas tran est_first trig v(in_A) val=0.9 rise=1 targ v(out2_Y) val=0.9 fall=1 failed!}

test char-log-timestep {a log with a timestep too small fails on that line} -body {
    ngspice_log timestep.log {{doAnalyses: TRAN:  Timestep too small; time = 2.5e-10, timestep = 1.25e-22}}
} -result {char: timestep.log: doAnalyses: TRAN:  Timestep too small; time = 2.5e-10, timestep = 1.25e-22}

# an operating point that falls back on ngspice's transient op, as at ss -40 C 0.4 V
set fallback {
    "Note: Starting dynamic gmin stepping" "Warning: Dynamic gmin stepping failed"
    "Note: Starting true gmin stepping" "Warning: True gmin stepping failed"
    "Note: Starting source stepping" "Warning: source stepping failed"
    "Note: Transient op started" "Note: Transient op finished successfully"
}

proc fallback_log {name lines mode} {
    ngspice_log $name $lines
    failure {char::check_log $::work/$name $mode}
}

test char-log-fallback {a transient deck passes an operating point found by the transient op} -body {
    fallback_log fallback.log $fallback 1
} -result {no failure}

test char-log-fallback-strict {a leakage deck fails on the same log} -body {
    fallback_log strict.log $fallback 0
} -result {char: strict.log: Warning: Dynamic gmin stepping failed}

test char-log-fallback-unfinished {a transient op that started and did not finish fails} -body {
    fallback_log unfinished_op.log [lrange $fallback 0 end-1] 1
} -result {char: unfinished_op.log: 1 transient ops started and 0 finished}

test char-log-fallback-other {a failure other than stepping still fails a transient deck} -body {
    fallback_log other.log [linsert $fallback end "Warning: Transient op failed"] 1
} -result {char: other.log: Warning: Transient op failed}

test char-log-unfinished {a log without the closing done line fails} -body {
    write_file $work/unfinished.log [string map {"ngspice-45 done\n" ""} [read_file $work/good.log]]
    failure {char::check_log $work/unfinished.log}
} -result {char: unfinished.log does not end as a finished ngspice run}

# the first half of the rows are kept, then five fields of the next one
test char-run-truncated {a run whose output stops inside a row fails its analysis} -setup {
    file copy $work/inv $work/truncated
    set lines [split [read_file $work/truncated/run0.txt] \n]
    set half [expr {[llength $lines] / 2}]
    set cut [lrange [regexp -all -inline {\S+} [lindex $lines $half]] 0 4]
    write_file $work/truncated/run0.txt [join [lrange $lines 0 $half-1] \n]\n$cut\n
    set record [char::read_record $inverter]
    set setup [char::deck cell fr272__inv_1 netlist $netlist corner tt_025C_1v80 record $record \
        slews 20e-12 loads {1e-15 2e-15 4e-15}]
} -body {
    set leakage [char::deck cell fr272__inv_1 netlist $netlist corner tt_025C_1v80 record $record \
        slews 20e-12 loads {1e-15 2e-15 4e-15} part leakage]
    failure {char::analyse $work/truncated $setup $leakage $record fr272__inv_1 tt_025C_1v80}
} -match glob -result {char: truncated/run0.txt line * has 5 fields, expected 12}

# MISSING NETLIST
test char-netlist-missing {a missing netlist fails before any folder is made} -body {
    list [failure {char::characterise cell fr272__inv_1 corner tt_025C_1v80 record $inverter \
        netlist $work/missing.spice folder $work/no_netlist}] [file exists $work/no_netlist]
} -result {{char: no netlist missing.spice} 0}

test char-run-missing {run.tcl with a missing netlist exits 1, names it and leaves no result} -body {
    lassign [run [info nameofexecutable] $root/char/run.tcl fr272__inv_1 tt_025C_1v80 $inverter \
        $work/missing.spice $work/no_run] status errors
    list $status [string map [list $work/ ""] [string trim $errors]] \
        [file exists $work/no_run/result.tcl]
} -result {1 {char: no netlist missing.spice} 0}

test char-netlist-other-cell {a netlist without the cell's subckt fails} -body {
    failure {char::characterise cell fr272__inv_1 corner tt_025C_1v80 record $inverter \
        netlist $cases/unprefixed.spice folder $work/unprefixed}
} -result {char: tests/cases/char/unprefixed.spice holds no subckt fr272__inv_1}

test char-netlist-no-input {a subckt without an input of the record fails} -body {
    failure {char::characterise cell fr272__inv_1 corner tt_025C_1v80 record $inverter \
        netlist $cases/no_input.spice folder $work/no_input}
} -result {char: fr272__inv_1 has no port A in its netlist}

# LIMITS
# An inverting output falls over 1.5 to 2.5 ns behind an input rising over 1 to 2 ns,
# then creeps to $rest by the end of its window at 11 ns, where the input falls. Before the
# input's ramp starts at 1 ns, the output stands at $before.
proc settled {name rest {before 1.8}} {
    set rows [list 0 0 $before 1 0 $before 1.5 0.9 1.8 2 1.8 0.9 2.5 1.8 0 11 1.8 $rest \
        12 0 $rest 13 0 1.8 21 0 1.8]
    set text " time v(in_A) i(vin_A) v(out0_Y) i(vvpwr0) i(vvpb0)\n"
    foreach {t vin vout} $rows {
        append text " ${t}e-9 $vin 0 $vout 0 0\n"
    }
    write_file $::work/$name $text
    set setup {copies 1 saves {v(in_A) i(vin_A) v(out0_Y) i(vvpwr0) i(vvpb0)} outputs Y}
    char::transient $::work/$name $setup {run0 A Y {} negative 0} 1.8 1e-15
}

test char-settled-inside {an output 1.9% from its rail at the end of its window passes} -body {
    lindex [dict get [settled inside.txt 0.0342] fall rows] 0
} -match near -result {0.5e-9 0.6e-9 0}

test char-settled-past {an output 2.1% from its rail at the end of its window fails} -body {
    failure {settled past.txt 0.0378}
} -result {char: past.txt: copy 0 of Y ends its fall window at 0.0378 V, not settled}

test char-before-inside {an output 1.9% from its rail before its first edge passes} -body {
    lindex [dict get [settled before_inside.txt 0 1.7658] fall rows] 0
} -match near -result {0.5e-9 0.6e-9 0}

test char-before-past {an output 2.1% from its rail before its first edge fails} -body {
    failure {settled before_past.txt 0 1.7622}
} -result {char: before_past.txt: copy 0 of Y is at 1.7622 V before its first edge, not settled}

# ENERGY OF TWO OUTPUTS
# X follows an input rising over 1 to 2 ns, from 1.5 to 2.5 ns, while Z rises with it or
# falls.  VPWR gives a triangle of 8 uA peak over 1.5 to 2.5 ns, 4 fC or 7.2 fJ at 1.8 V,
# and each rising output's 1 fF load took 3.24 fJ of that.
proc two_outputs {name z_rises} {
    set z_high [expr {$z_rises ? 1.8 : 0}]
    set z_low [expr {$z_rises ? 0 : 1.8}]
    set rows [list 0 0 0 $z_low 0 1 0 0 $z_low 0 1.5 0.9 0 $z_low 0 2 1.8 0.9 0.9 -8e-6 \
        2.5 1.8 1.8 $z_high 0 12 1.8 1.8 $z_high 0 13 0 1.8 $z_high 0 13.5 0 0.9 0.9 0 \
        14 0 0 $z_low 0 21 0 0 $z_low 0]
    set text " time v(in_A) i(vin_A) v(out0_X) v(out0_Z) i(vvpwr0) i(vvpb0)\n"
    foreach {t vin vx vz ipwr} $rows {
        append text " ${t}e-9 $vin 0 $vx $vz $ipwr 0\n"
    }
    write_file $::work/$name $text
    set setup {copies 1 saves {v(in_A) i(vin_A) v(out0_X) v(out0_Z) i(vvpwr0) i(vvpb0)} outputs {X Z}}
    lindex [dict get [char::transient $::work/$name $setup {run0 A X {} positive 0} 1.8 1e-15] \
        rise rows] 0
}

test char-energy-both-rise {two rising outputs take both loads' C V^2 off the supply's energy} -body {
    two_outputs both_rise.txt 1
} -match near -result {0.5e-9 0.6e-9 0.72e-15}

test char-energy-other-falls {an output falling beside the rising one takes nothing off} -body {
    two_outputs other_falls.txt 0
} -match near -result {0.5e-9 0.6e-9 3.96e-15}

test char-crossing-sample {a level met exactly at a sample crosses at that sample} -body {
    char::crossing {0 1e-9 2e-9 3e-9} {0 0.6 1.2 1.8} 1.2 rise 0
} -result 2e-9

test char-crossing-last {a level met exactly at the last sample crosses there} -body {
    char::crossing {0 1e-9 2e-9 3e-9} {0 0.6 1.2 1.8} 1.8 rise 0
} -result 3e-9

test char-crossing-beyond {a level just beyond the last sample fails} -body {
    failure {char::crossing {0 1e-9 2e-9 3e-9} {0 0.6 1.2 1.8} 1.8001 rise 0}
} -result {char: no rise crossing of 1.8001 after 0}

# An output that passes 50% at 1.5 ns under an input ramp that passes it at 2 ns is
# 0.5 ns early, which a slow input at 0.4 V gives.
test char-delay-negative {an output that passes 50% before its input gives a negative delay} -body {
    format %.4g [char::delay {0 1e-9 2e-9 3e-9} {0 0 0.2 0.4} {0.4 0.4 0 0} 0.4 rise fall 0]
} -result -5e-10

# CELL RECORDS
test char-record-inverter {an inverter has one negative-unate arc without side inputs} -body {
    set arcs [char::arcs [char::read_record $inverter]]
    list $arcs [char::sense_groups [lindex $arcs 0 2]]
} -result {{{A Y {{{} negative}}}} {{negative_unate {{}}}}}

test char-record-mux {the select of a 2:1 mux has a group of each sense, positive first} -body {
    set arcs [char::arcs [char::read_record $cases/mux2_1.char.tcl]]
    list [lmap arc $arcs {char::sense_groups [lindex $arc 2]}] [lindex $arcs 2]
} -result {{{{positive_unate {{A1 0 S 0} {A1 1 S 0}}}} {{positive_unate {{A0 0 S 1} {A0 1 S 1}}}} {{positive_unate {{A0 0 A1 1}}} {negative_unate {{A0 1 A1 0}}}}} {S X {{{A0 0 A1 1} positive} {{A0 1 A1 0} negative}}}}

test char-record-xor {an XOR has a group of each sense from both inputs} -body {
    set arcs [char::arcs [char::read_record $cases/xor2_1.char.tcl]]
    list [lmap arc $arcs {char::sense_groups [lindex $arc 2]}] [lindex $arcs 0]
} -result {{{{positive_unate {{B 0}}} {negative_unate {{B 1}}}} {{positive_unate {{A 0}}} {negative_unate {{A 1}}}}} {A X {{{B 0} positive} {{B 1} negative}}}}

test char-sense-groups-negative-first {a negative state listed first still follows the positive group} -body {
    char::sense_groups {{{B 1} negative} {{B 0} positive}}
} -result {{positive_unate {{B 0}}} {negative_unate {{B 1}}}}

test char-sense-groups-unknown {a side state of no known sense fails} -body {
    failure {char::sense_groups {{{B 0} positive} {{B 1} both}}}
} -result {char: side state 'B 1' has sense 'both'}

test char-record-unknown-pin {a function reading a pin that is no input fails} -body {
    failure {char::read_record $cases/bad_unknown_pin.char.tcl}
} -result {char: tests/cases/char/bad_unknown_pin.char.tcl: the function of Y reads 'C', which is no input}

test char-record-operator {a function with an unknown operator fails} -body {
    failure {char::read_record $cases/bad_operator.char.tcl}
} -result {char: tests/cases/char/bad_operator.char.tcl: function '~A' has '~', which is no operator or pin}

test char-record-empty {an empty function fails} -body {
    failure {char::read_record $cases/bad_empty_function.char.tcl}
} -result {char: tests/cases/char/bad_empty_function.char.tcl: function '' is empty}

test char-record-duplicate {an input named twice fails} -body {
    failure {char::read_record $cases/bad_duplicate_input.char.tcl}
} -result {char: tests/cases/char/bad_duplicate_input.char.tcl: input A is named twice}

test char-record-tcl-error {a record that is not valid Tcl fails} -body {
    failure {char::read_record $cases/bad_tcl_error.char.tcl}
} -result {char: tests/cases/char/bad_tcl_error.char.tcl: invalid command name "outptu"}

# LIBERTY
proc liberty {name result {lef {}}} {
    if {$lef eq ""} {
        set lef $::lef
    }
    written $name fr272__inv_1:$::inverter:$lef:$result
}

# cells as NAME:RECORD:LEF:RESULT
proc written {name args} {
    set out $::work/$name.lib
    lassign [run [info nameofexecutable] $::root/char/liberty.tcl fr272 tt_025C_1v80 $out \
        {*}$args] status errors
    list $status [string map [list $::work/ "" $::root/ ""] [string trim $errors]] \
        [lsort [glob -nocomplain -tails -directory $::work $name.lib*]]
}

proc attribute {text name} {
    regexp -line "^\\s*$name : (\\S+);" $text -> value
    return $value
}

proc table {text name} {
    regexp "$name \\(\"\\w+\"\\) \\{(\[^\}\]*)\\}" $text -> body
    lmap quoted [regexp -all -inline {"[^"]*"} $body] {string trim $quoted \"}
}

# the hand-made result after a dict replace or remove
proc result_with {name action args} {
    set result [read_file $::cases/inv_1.result.tcl]
    write_file $::work/$name.tcl [dict $action $result {*}$args]
    return $::work/$name.tcl
}

# Area is 1.38 x 2.72 = 3.7536 um2.  Leakage is the mean of 0.1 and 0.3 nW, 0.2 nW.
# The capacitance is the mean of 1.5 and 2.5 fF, 0.002 pF.  Slews of 10 and 40 ps are
# 0.01 and 0.04 ns, loads of 1 and 4 fF are 0.001 and 0.004 pF, delays of 20 to 35 ps
# are 0.02 to 0.035 ns and energies of 3 to 3.7 fJ are 0.003 to 0.0037 pJ.
test char-liberty-units {a hand-made result is written in ns, pF, nW and pJ} -body {
    set run [liberty good $cases/inv_1.result.tcl]
    set text [read_file $work/good.lib]
    list $run [attribute $text area] [attribute $text cell_leakage_power] \
        [attribute $text capacitance] [table $text cell_rise] [table $text rise_power]
} -result {{0 {} good.lib} 3.7536 0.2 0.002 {{0.01, 0.04} {0.001, 0.004} {0.02, 0.03} {0.025, 0.035}} {{0.01, 0.04} {0.001, 0.004} {0.003, 0.0032} {0.0035, 0.0037}}}

test char-liberty-not-dict {a result that is no dict fails and writes nothing} -body {
    write_file $work/not_dict.tcl "cell fr272__inv_1 corner tt_025C_1v80 loads\n"
    liberty not_dict $work/not_dict.tcl
} -result {1 {char: not_dict.tcl is no characterisation result} {}}

test char-liberty-no-key {a result without its arcs fails and writes nothing} -body {
    liberty no_key [result_with no_key remove arcs]
} -result {1 {char: no_key.tcl has no arcs} {}}

test char-liberty-other-cell {a result of another cell fails and writes nothing} -body {
    liberty other_cell [result_with other_cell replace cell fr272__tap_1]
} -result {1 {char: other_cell.tcl holds fr272__tap_1 at tt_025C_1v80, not fr272__inv_1 at tt_025C_1v80} {}}

test char-liberty-other-corner {a result of another corner fails and writes nothing} -body {
    liberty other_corner [result_with other_corner replace corner ss_100C_1v60]
} -result {1 {char: other_corner.tcl holds fr272__inv_1 at ss_100C_1v60, not fr272__inv_1 at tt_025C_1v80} {}}

test char-liberty-no-lef {a missing LEF fails and writes nothing} -body {
    liberty no_lef $cases/inv_1.result.tcl $work/missing.lef
} -result {1 {char: no LEF missing.lef} {}}

test char-liberty-no-size {a LEF without the cell's SIZE fails and writes nothing} -body {
    write_file $work/no_size.lef [regsub -line {^\s*SIZE .*$\n} [read_file $lef] ""]
    liberty no_size $cases/inv_1.result.tcl $work/no_size.lef
} -result {1 {char: no_size.lef gives no SIZE for fr272__inv_1} {}}

test char-liberty-size-of-other-macro {a LEF whose only SIZE belongs to a later macro fails} -body {
    liberty two_macros $cases/inv_1.result.tcl $cases/two_macros.lef
} -result {1 {char: tests/cases/char/two_macros.lef gives no SIZE for fr272__inv_1} {}}

# SLEW LIMIT
# fr272__inv_2 is a second inverter, with the record of inv_1 and its LEF renamed
write_file $work/inv_2.lef [string map {fr272__inv_1 fr272__inv_2} [read_file $lef]]
set tap fr272__tap_1:$root/cells/tap_1/tap_1.char.tcl:$root/lef/fr272/fr272__tap_1.lef:$work/tap_1.result.tcl
write_file $work/tap_1.result.tcl "cell fr272__tap_1 corner tt_025C_1v80 vdd 1.80 temp 25\
    loads {0.5e-15} leakage {{{} 0.0}} pins {} arcs {}\n"

# the hand-made result as another cell, its arc after a dict replace or remove
proc arc_with {name cell action args} {
    set result [dict replace [read_file $::cases/inv_1.result.tcl] cell $cell]
    set arc [dict $action [lindex [dict get $result arcs] 0] {*}$args]
    write_file $::work/$name.tcl [dict replace $result arcs [list $arc]]
    return $::work/$name.tcl
}

proc inverters {name first second} {
    written $name fr272__inv_1:$::inverter:$::lef:$first \
        fr272__inv_2:$::inverter:$::work/inv_2.lef:$second
}

# the default, then each cell's pins with a limit
proc slew_limits {name} {
    set text [read_file $::work/$name.lib]
    set limits [dict create default [attribute $text default_max_transition]]
    foreach line [split $text \n] {
        if {[regexp {^    cell \("(\w+)"\)} $line -> cell]} {
            dict set limits $cell {}
        }
        regexp {^        pin \("(\w+)"\)} $line -> pin
        if {[regexp {^ +max_transition : (\S+);} $line -> value]} {
            dict lappend limits $cell $pin $value
        }
    }
    return $limits
}

# The hand-made slews end at 40 ps, 0.04 ns; the wider ones at 80 ps, 0.08 ns.
test char-liberty-slew-second {the wider second cell sets the default and the first one's input gets its own limit} -body {
    list [inverters slew_second $cases/inv_1.result.tcl \
        [arc_with wide_second fr272__inv_2 replace slews {10e-12 80e-12}]] [slew_limits slew_second]
} -result {{0 {} slew_second.lib} {default 0.08 fr272__inv_1 {A 0.04} fr272__inv_2 {}}}

test char-liberty-slew-first {the wider first cell sets the default and the second one's input gets its own limit} -body {
    list [inverters slew_first [arc_with wide_first fr272__inv_1 replace slews {10e-12 80e-12}] \
        [arc_with narrow_second fr272__inv_2 replace slews {10e-12 40e-12}]] [slew_limits slew_first]
} -result {{0 {} slew_first.lib} {default 0.08 fr272__inv_1 {} fr272__inv_2 {A 0.04}}}

test char-liberty-slew-equal {tables ending at the default give no pin its own limit} -body {
    list [inverters slew_equal $cases/inv_1.result.tcl \
        [arc_with equal fr272__inv_2 replace slews {20e-12 40e-12}]] [slew_limits slew_equal]
} -result {{0 {} slew_equal.lib} {default 0.04 fr272__inv_1 {} fr272__inv_2 {}}}

test char-liberty-slew-printed {ends that differ only past the printed digits are equal} -body {
    list [inverters slew_printed $cases/inv_1.result.tcl \
        [arc_with printed fr272__inv_2 replace slews {10e-12 40.0000001e-12}]] [slew_limits slew_printed]
} -result {{0 {} slew_printed.lib} {default 0.04 fr272__inv_1 {} fr272__inv_2 {}}}

test char-liberty-slew-tap {a tap cell next to an inverter gets no limit} -body {
    list [written slew_tap fr272__inv_1:$inverter:$lef:$cases/inv_1.result.tcl $tap] \
        [slew_limits slew_tap]
} -result {{0 {} slew_tap.lib} {default 0.04 fr272__inv_1 {} fr272__tap_1 {}}}

# A tie cell states constant outputs, which have a function and no arc.
write_file $work/tie_1.char.tcl "output HI {1}\noutput LO {0}\n"
write_file $work/tie_1.lef [string map {fr272__inv_1 fr272__tie_1} [read_file $lef]]
write_file $work/tie_1.result.tcl "cell fr272__tie_1 corner tt_025C_1v80 vdd 1.80 temp 25\
    loads {1e-15 4e-15} leakage {{{} 1e-18}} pins {} arcs {}\n"
set tie fr272__tie_1:$work/tie_1.char.tcl:$work/tie_1.lef:$work/tie_1.result.tcl

test char-liberty-tie {a tie's outputs are written with their constant functions and no timing} -body {
    set run [written tie fr272__inv_1:$inverter:$lef:$cases/inv_1.result.tcl $tie]
    set text [read_file $work/tie.lib]
    regexp {cell \("fr272__tie_1"\) \{(.*)} $text -> tie_text
    list $run [regexp {pin \("HI"\) \{\s*direction : output;\s*function : "1";} $tie_text] \
        [regexp {pin \("LO"\) \{\s*direction : output;\s*function : "0";} $tie_text] \
        [regexp {timing \(} $tie_text]
} -result {{0 {} tie.lib} 1 1 0}

test char-liberty-output-no-arc {an output whose function reads an input still needs its arc} -body {
    written lost_arc fr272__inv_1:$inverter:$lef:[arc_with lost_arc fr272__inv_1 replace output Z]
} -result {1 {char: fr272__inv_1 has no arc to Y} {}}

test char-liberty-no-arc {a library of only a tap cell has no slew limit, fails and writes nothing} -body {
    written no_arc $tap
} -result {1 {char: no cell of fr272 has an arc at tt_025C_1v80, so nothing sets its slew limit} {}}

# A 2:1 mux whose select has a group of each sense.  Each arc takes the hand-made inverter's
# tables, and its states as the characteriser gives them.
set mux_record $cases/mux2_1.char.tcl
set mux_lef $root/lef/fr272/fr272__mux2_1.lef
proc mux_result {name arcs} {
    set result [dict replace [read_file $::cases/inv_1.result.tcl] cell fr272__mux2_1]
    set template [lindex [dict get $result arcs] 0]
    set capacitance {rise_capacitance 1.5e-15 fall_capacitance 2.5e-15}
    dict set result pins [dict create A0 $capacitance A1 $capacitance S $capacitance]
    dict set result arcs [lmap arc $arcs {
        lassign $arc input sense states
        dict replace $template input $input output X sense $sense states $states
    }]
    write_file $::work/$name.tcl $result
    written $name fr272__mux2_1:$::mux_record:$::mux_lef:$::work/$name.tcl
}
set mux_arcs {
    {A0 positive_unate {{A1 0 S 0} {A1 1 S 0}}}
    {A1 positive_unate {{A0 0 S 1} {A0 1 S 1}}}
    {S positive_unate {{A0 0 A1 1}}}
    {S negative_unate {{A0 1 A1 0}}}
}

# the related pin, sense and when of each timing and internal_power group, in order
proc groups {text} {
    lmap {- kind body} [regexp -all -inline {(timing|internal_power) \(\) \{\s*([^\{]*)} $text] {
        regexp {related_pin : "(\w+)"} $body -> pin
        set sense [expr {[regexp {timing_sense : (\w+);} $body -> sense] ? $sense : "-"}]
        set when [expr {[regexp {when : "([^"]*)"} $body -> when] ? $when : "-"}]
        list $kind $pin $sense $when
    }
}

test char-liberty-mux {a select with a group of each sense gets two timing groups and energy under each state} -body {
    set run [mux_result mux $mux_arcs]
    list $run [groups [read_file $work/mux.lib]]
} -result {{0 {} mux.lib} {{timing A0 positive_unate -} {internal_power A0 - -} {timing A1 positive_unate -} {internal_power A1 - -} {timing S positive_unate -} {internal_power S - !A0&A1} {timing S negative_unate -} {internal_power S - A0&!A1}}}

test char-liberty-mux-negative-first {a negative group written first keeps its own when} -body {
    set run [mux_result mux_negative [lreverse $mux_arcs]]
    list $run [lrange [groups [read_file $work/mux_negative.lib]] 0 3]
} -result {{0 {} mux_negative.lib} {{timing S negative_unate -} {internal_power S - A0&!A1} {timing S positive_unate -} {internal_power S - !A0&A1}}}

test char-liberty-when-states {a group of several states is the union of their conditions} -body {
    char::group_when fr272__mux2_1 {input A0 output X states {{A1 0 S 0} {A1 1 S 0}}}
} -result {(!A1&!S) | (A1&!S)}

test char-liberty-mux-two-positive {two groups of one sense fail and write nothing} -body {
    mux_result two_positive [lreplace $mux_arcs 3 3 {S positive_unate {{A0 1 A1 0}}}]
} -result {1 {char: fr272__mux2_1 has two positive_unate arcs from S to X} {}}

test char-liberty-mux-non-unate {a non_unate group fails and writes nothing} -body {
    mux_result non_unate [lreplace $mux_arcs 2 3 {S non_unate {{A0 0 A1 1} {A0 1 A1 0}}}]
} -result {1 {char: fr272__mux2_1 arc S to X has sense 'non_unate'} {}}

test char-liberty-mux-no-states {a split group without its states fails and writes nothing} -body {
    mux_result no_states [lreplace $mux_arcs 3 3 {S negative_unate {}}]
} -result {1 {char: fr272__mux2_1 arc S to X gives no side states} {}}

test char-liberty-mux-empty-state {a split group whose state names no pin fails and writes nothing} -body {
    mux_result empty_state [lreplace $mux_arcs 3 3 {S negative_unate {{}}}]
} -result {1 {char: fr272__mux2_1 arc S to X has side state '', which names no pin} {}}

test char-liberty-mux-garbled-state {a split group whose state is no dict fails and writes nothing} -body {
    mux_result garbled_state [lreplace $mux_arcs 3 3 {S negative_unate {{A0 1 A1}}}]
} -result {1 {char: fr272__mux2_1 arc S to X has side state 'A0 1 A1', which names no pin} {}}

# the committed files, each at the largest index_1 of its tables
test char-liberty-committed-limits {every committed Liberty file limits slews at its largest table slew} -body {
    set count 0
    set found {}
    foreach path [lsort [glob [file join $root lib *.lib]]] {
        set text [read_file $path]
        set largest ""
        foreach {- list} [regexp -all -inline -line {^ {12,}index_1 \("([^"]*)"\)} $text] {
            foreach value [split $list ,] {
                if {$largest eq "" || [string trim $value] > $largest} {
                    set largest [string trim $value]
                }
            }
        }
        if {![regexp -line {^    default_max_transition : (\S+);$} $text -> limit]} {
            set limit none
        }
        incr count
        if {$limit ne $largest} {
            lappend found "[file tail $path] $limit $largest"
        }
    }
    list $count $found
} -result {10 {}}

test char-liberty-slew-missing {an arc without slews fails and writes nothing} -body {
    liberty no_slews [arc_with no_slews fr272__inv_1 remove slews]
} -result {1 {char: fr272__inv_1 arc A to Y has no slews} {}}

test char-liberty-slew-text {a slew that is no number fails and writes nothing} -body {
    liberty slew_text [arc_with slew_text fr272__inv_1 replace slews {10e-12 4x0e-12}]
} -result {1 {char: fr272__inv_1 arc A to Y has slews '10e-12 4x0e-12', not a list of numbers} {}}

test char-liberty-slew-nan {a nan slew fails and writes nothing} -body {
    liberty slew_nan [arc_with slew_nan fr272__inv_1 replace slews {10e-12 nan}]
} -result {1 {char: fr272__inv_1 arc A to Y has slews '10e-12 nan', not a list of numbers} {}}

test char-liberty-slew-brace {slews that are no Tcl list fail and write nothing} -body {
    liberty slew_brace [arc_with slew_brace fr272__inv_1 replace slews "\{10e-12 40e-12"]
} -result [list 1 "char: fr272__inv_1 arc A to Y has slews '\{10e-12 40e-12', not a list of numbers" {}]

test char-liberty-slew-empty {an empty slew list fails and writes nothing} -body {
    liberty slew_empty [arc_with slew_empty fr272__inv_1 replace slews {}]
} -result {1 {char: fr272__inv_1 arc A to Y has slews '', not a list of numbers} {}}

test char-liberty-slew-falling {falling slews fail and write nothing} -body {
    liberty slew_falling [arc_with slew_falling fr272__inv_1 replace slews {40e-12 10e-12}]
} -result {1 {char: fr272__inv_1 arc A to Y has slews '40e-12 10e-12', not rising from above zero} {}}

test char-liberty-slew-count {more slews than table rows fail and write nothing} -body {
    liberty slew_count [arc_with slew_count fr272__inv_1 replace slews {10e-12 40e-12 90e-12}]
} -result {1 {char: fr272__inv_1 arc A to Y has 3 slews for 2 rows of cell_rise} {}}

test char-liberty-slew-second-garbled {garbled slews of the second cell fail and write nothing} -body {
    inverters slew_second_garbled $cases/inv_1.result.tcl \
        [arc_with garbled_second fr272__inv_2 replace slews {10e-12 x}]
} -result {1 {char: fr272__inv_2 arc A to Y has slews '10e-12 x', not a list of numbers} {}}

file delete -force $work
cleanupTests
