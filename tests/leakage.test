package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]
source [file join $root char characterise.tcl]
source [file join $root char verilog.tcl]

set cell fr238__inv_1
set corner ss_n40C_0v40
set liberty [file join $root lib fr238__$corner.lib]
set netlist [file join $root build extracted $cell.spice]
set work [scratch]
# a factor of 2 either way lies far outside this
set bound 0.10

# LIBERTY FIGURE
# the committed leakage of one input state, in W
proc liberty_leakage {path cell when} {
    set found [char::verilog::cell [char::verilog::library $path] $cell]
    set values {}
    foreach group [char::verilog::members $found group leakage_power] {
        if {[char::verilog::single $group attribute when "leakage of $cell"] eq $when} {
            lappend values [char::verilog::single $group attribute value "leakage of $cell"]
        }
    }
    if {[llength $values] != 1} {
        error "$path gives $cell [llength $values] leakage figures when $when"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value]} {
        error "$path gives $cell the leakage '$value' when $when"
    }
    expr {$value * 1e-9}
}

# SECOND SIMULATION
# One copy of the cell in one input state, an operating point, and the written supply
# currents and drain currents of its devices.
proc devices {netlist} {
    set found {}
    foreach line [split [char::read_text $netlist netlist] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x[0-9]+$} [lindex $fields 0]]
                && [regexp {^sky130_fd_pr__[np]fet_01v8$} [lindex $fields 5]]} {
            dict set found [string tolower [lindex $fields 0]] [lindex $fields 5]
        }
    }
    if {[dict size $found] == 0} {
        error "$netlist holds no transistor"
    }
    return $found
}

proc device_current {name model} {
    return "@m.xdut.$name.m$model\[id\]"
}

proc second {folder gmin level} {
    set corner [char::corner $::corner]
    set vdd [dict get $corner vdd]
    set lines [list "* leakage of $::cell at $::corner, gmin $gmin"]
    lappend lines {*}[char::model_lines [dict get $corner process]]
    lappend lines ".option gmin=$gmin abstol=[dict get $corner abstol]" ".temp [dict get $corner temp]"
    lappend lines ".include \"$::netlist\""
    lappend lines "vvgnd vgnd 0 0" "vvnb vnb 0 0" "vvpwr vpwr 0 $vdd" "vvpb vpb 0 $vdd" \
        "va a 0 [expr {$level * $vdd}]"
    set ports [lmap port [char::subckt_ports $::netlist $::cell] {string tolower $port}]
    lappend lines "xdut $ports $::cell"
    set names {i(vvpwr) i(vvpb)}
    dict for {name model} [devices $::netlist] {
        lappend names [device_current $name $model]
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "option numdgt=10" op \
        "wrdata op.txt $names" quit .endc .end
    char::simulate $folder [join $lines \n]\n
    set data [char::read_op [file join $folder op.txt] $names]
    set result [dict create power \
        [expr {-$vdd * ([lindex [dict get $data i(vvpwr)] 0] + [lindex [dict get $data i(vvpb)] 0])}]]
    foreach name [lrange $names 2 end] {
        dict set result $name [lindex [dict get $data [string tolower $name]] 0]
    }
    return $result
}

proc ratio {ours theirs} {
    format %.3f [expr {$ours / $theirs}]
}

proc within {bound ratio} {
    expr {[string is double -strict $ratio] && abs($ratio - 1.0) <= $bound}
}
customMatch within within

# the off device of each state: the pfet with the input high, the nfet with it low
proc off_current {simulation model} {
    set found {}
    dict for {name value} $simulation {
        if {[string match "*.m$model\\\[id\\\]" $name]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "the simulation has [llength $found] devices $model"
    }
    expr {abs([lindex $found 0])}
}

# SIMULATIONS
test leakage-netlist {the extracted dense inv_1 has one nfet and one pfet} -setup {
    lassign [run make -s -C $root build/extracted/$cell.spice] status errors
    if {$status != 0} {
        error "make could not extract $cell: $errors"
    }
} -body {
    lsort [dict values [devices $netlist]]
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}

set vdd [dict get [char::corner $corner] vdd]
foreach {name gmin level} [list smaller [expr {$char::gmin / 1000.0}] 1 \
        smaller_low [expr {$char::gmin / 1000.0}] 0 old 1e-15 1] {
    set failed($name) [catch {second $work/$name $gmin $level} simulations($name)]
}

# a failed second simulation fails each test that reads it, with its message
proc simulation {name} {
    if {$::failed($name)} {
        error "the second simulation $name failed: $::simulations($name)"
    }
    return $::simulations($name)
}

# GMIN
test leakage-gmin {the input-high leakage lies near a simulation at a gmin 1000 times smaller} -body {
    ratio [liberty_leakage $liberty $cell A] [dict get [simulation smaller] power]
} -match within -result $bound

test leakage-gmin-old {at the old gmin of 1e-15 S the same simulation lies outside the bound} -body {
    within $bound [ratio [liberty_leakage $liberty $cell A] [dict get [simulation old] power]]
} -result 0

test leakage-gmin-configs {every sign-off configuration simulates at the characteriser's gmin} -body {
    set found {}
    foreach path [lsort [glob [file join $root signoff *.toml]]] {
        set text [char::read_text $path configuration]
        if {![regexp -line {^options\s*=\s*"([^"]*)"} $text -> options]} {
            lappend found "[file tail $path] none"
        } elseif {![regexp {\mgmin=(\S+)} $options -> value] || $value != $char::gmin} {
            lappend found "[file tail $path] $options"
        }
    }
    set found
} -result {}

# DEVICE CURRENTS
# The off device's drain current is the leakage path in each state, so VDD times it is a
# second figure that no supply branch rounds.
test leakage-device-high {the input-high leakage is VDD times the off pfet's current} -body {
    ratio [liberty_leakage $liberty $cell A] \
        [expr {$vdd * [off_current [simulation smaller] sky130_fd_pr__pfet_01v8]}]
} -match within -result $bound

# This one must pass, so that a failed simulation can't pass as the listed miss below.
test leakage-device-low-read {the input-low simulation gives the off nfet's current} -body {
    set current [off_current [simulation smaller_low] sky130_fd_pr__nfet_01v8]
    expr {$current > 1e-21 && $current < 1e-15}
} -result 1

listed_miss leakage-device-low {the input-low leakage is VDD times the off nfet's current} -body {
    ratio [liberty_leakage $liberty $cell !A] \
        [expr {$vdd * [off_current [simulation smaller_low] sky130_fd_pr__nfet_01v8]}]
} -match within -result $bound

# BROKEN INPUTS
test leakage-liberty-no-state {a Liberty file without the state's figure fails} -body {
    failure {liberty_leakage $liberty $cell B}
} -result {lib/fr238__ss_n40C_0v40.lib gives fr238__inv_1 0 leakage figures when B}

test leakage-liberty-missing {a missing Liberty file fails} -body {
    failure {liberty_leakage $work/none.lib $cell A}
} -result {char: no Liberty none.lib}

file delete -force $work
cleanupTests
