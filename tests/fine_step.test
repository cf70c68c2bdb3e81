package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]
source [file join $root char characterise.tcl]
source [file join $root char verilog.tcl]

set work [scratch]
# check arcs of signoff allows 5%
set bound 0.05
# a step cap 1/6000 of the slowest ramp here; 10 ns and 2 ns gave the same delay to 0.01%
set step 10e-9

# LIBERTY FIGURE
# the table entry of a delay and its slew (s) and load (F), from the committed Liberty
proc table_entry {path cell input output table row column} {
    set found [char::verilog::cell [char::verilog::library $path] $cell]
    set entries {}
    foreach pin [char::verilog::members $found group pin] {
        if {[lindex $pin 2] ne [list $output]} {
            continue
        }
        foreach timing [char::verilog::members $pin group timing] {
            if {[char::verilog::single $timing attribute related_pin $cell] ne $input} {
                continue
            }
            set group [char::verilog::single $timing group $table $cell]
            set slews [char::verilog::numbers [lindex [char::verilog::single $group complex index_1 $cell] 0] $cell]
            set loads [char::verilog::numbers [lindex [char::verilog::single $group complex index_2 $cell] 0] $cell]
            set values [lmap line [char::verilog::single $group complex values $cell] {
                char::verilog::numbers $line $cell
            }]
            lappend entries [list [expr {[lindex $values $row $column] * 1e-9}] \
                [expr {[lindex $slews $row] * 1e-9}] [expr {[lindex $loads $column] * 1e-12}]]
        }
    }
    if {[llength $entries] != 1} {
        error "$path gives $cell [llength $entries] $table tables from $input to $output"
    }
    lindex $entries 0
}

# SECOND SIMULATION
# One copy of the cell from its operating point, the input falling over a straight ramp whose
# 20 to 80% time is the table's slew, the output into the table's load, at a fine step.
proc fine_delay {folder cell corner_name netlist input output sides slew load} {
    set corner [char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set ramp [expr {$slew / 0.6}]
    set lead 1e-6
    set lines [list "* $input to $output of $cell at $corner_name, step $::step"]
    lappend lines {*}[char::model_lines [dict get $corner process]]
    lappend lines ".option gmin=$char::gmin reltol=1e-6 abstol=[dict get $corner abstol]" \
        ".temp [dict get $corner temp]" ".include \"$netlist\"" \
        "vvgnd vgnd 0 0" "vvnb vnb 0 0" "vvpwr vpwr 0 $vdd" "vvpb vpb 0 $vdd" \
        "vin $input 0 pwl(0 $vdd $lead $vdd [expr {$lead + $ramp}] 0)"
    dict for {pin level} $sides {
        lappend lines "v$pin $pin 0 [expr {$level * $vdd}]"
    }
    set ports [lmap port [char::subckt_ports $netlist $cell] {string tolower $port}]
    lappend lines "xdut $ports $cell" "cload [string tolower $output] 0 $load"
    set level [expr {$vdd / 2}]
    lappend lines .control "tran $::step [expr {$lead + 2 * $ramp}] 0 $::step" \
        "meas tran delay trig v([string tolower $input]) val=$level fall=1 targ v([string tolower $output]) val=$level fall=1" \
        "echo delay = \$&delay" quit .endc .end
    char::simulate $folder [join $lines \n]\n
    set log [char::read_text [file join $folder char.log] "ngspice log"]
    if {![regexp -line {^delay = (\S+)$} $log -> delay] || ![string is double -strict $delay]} {
        error "$folder/char.log gives no delay"
    }
    return $delay
}

proc ratio {ours theirs} {
    format %.4f [expr {$ours / $theirs}]
}

proc within {bound ratio} {
    expr {[string is double -strict $ratio] && abs($ratio - 1.0) <= $bound}
}
customMatch within within

# FALLING OUTPUTS AT THE FOURTH SLEW AND THE SECOND LOAD
# signoff's own run of the fr272 item takes steps of up to 2 us over a 60 us ramp and gives
# 5.4% under the table (signoff/pending), so this run stands in for it
foreach {name library input sides} {
    fr272-a0 fr272 A0 {A1 1 S 0}
    fr238-a1 fr238 A1 {A0 1 S 1}
} {
    set cell ${library}__mux2_1
    test fine-step-$name "the $library table of $input to X falling lies within 5% of a fine-step run" -setup {
        lassign [run make -s -C $root build/extracted/$cell.spice] status errors
        if {$status != 0} {
            error "make could not extract $cell: $errors"
        }
    } -body {
        lassign [table_entry [file join $root lib ${library}__tt_025C_0v40.lib] $cell $input X \
            cell_fall 3 1] table slew load
        ratio $table [fine_delay $work/$name $cell tt_025C_0v40 \
            [file join $root build extracted $cell.spice] $input X $sides $slew $load]
    } -match within -result $bound
}

test fine-step-no-table {an arc that the Liberty does not hold fails} -body {
    failure {table_entry [file join $root lib fr272__tt_025C_0v40.lib] fr272__mux2_1 X A0 cell_fall 3 1}
} -match glob -result {*gives fr272__mux2_1 0 cell_fall tables from X to A0}

cleanupTests
