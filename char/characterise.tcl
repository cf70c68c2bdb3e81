namespace eval ::char {
    variable here [file dirname [file normalize [info script]]]
}
foreach part {text measure function corners deck analyse} {
    source [file join $char::here $part.tcl]
}

# Simulates one cell at one corner in $folder and returns its figures in SI units.
proc char::characterise {args} {
    set options [dict create {*}$args]
    set record [read_record [dict get $options record]]
    set corner_name [dict get $options corner]
    set corner [corner $corner_name]
    set vdd [dict get $corner vdd]
    set folder [dict get $options folder]
    set points {}
    foreach key {loads slews} {
        if {[dict exists $options $key]} {
            dict set points $key [dict get $options $key]
        }
    }
    set circuit [list cell [dict get $options cell] netlist [dict get $options netlist] \
        corner $corner_name record $record {*}$points]
    set leakage [deck {*}$circuit part leakage]
    set setup [deck {*}$circuit]
    file delete -force $folder
    simulate $folder [dict get $leakage text] leak
    if {[llength [dict get $setup runs]] > 0} {
        simulate $folder [dict get $setup text] char 1
    }
    analyse $folder $setup $leakage $record [dict get $options cell] $corner_name
}

proc char::analyse {folder setup leakage record cell corner_name} {
    set loads [dict get $setup loads]
    set count [dict get $setup points]
    set corner [corner $corner_name]
    set vdd [dict get $corner vdd]
    set result [dict create cell $cell corner $corner_name vdd $vdd temp [dict get $corner temp] \
        loads $loads leakage [char::leakage $folder $leakage $vdd] pins {} arcs {}]

    # every side state of every arc, by input, output and slew
    set measured {}
    foreach run [dict get $setup runs] {
        lassign $run name input output side sense point
        set edges [transient [file join $folder $name.txt] $setup $run $vdd $loads]
        dict lappend measured [list $input $output $point] [list $side $edges]
    }

    # input capacitance from the middle slew, the largest over the side states
    set middle [expr {$count / 2}]
    foreach input [dict get $record inputs] {
        set rise 0.0
        set fall 0.0
        dict for {key entries} $measured {
            lassign $key pin output point
            if {$pin ne $input || $point != $middle} {
                continue
            }
            foreach entry $entries {
                dict for {out_edge edge} [lindex $entry 1] {
                    set value [dict get $edge capacitance]
                    if {[dict get $edge input_edge] eq "rise"} {
                        set rise [expr {max($rise, $value)}]
                    } else {
                        set fall [expr {max($fall, $value)}]
                    }
                }
            }
        }
        dict set result pins $input [dict create rise_capacitance $rise fall_capacitance $fall]
    }

    # one timing group per sense
    foreach arc [arcs $record] {
        lassign $arc input output sides
        foreach group [sense_groups $sides] {
            lassign $group sense states
            lassign [group_tables $measured $input $output $states $count $loads $cell] slews tables
            dict lappend result arcs [dict create input $input output $output sense $sense \
                states $states slews $slews tables $tables]
        }
    }
    return $result
}

# The slews and tables of one timing group.  measured holds, by {input output point}, a list of
# {state edges} with the rows of each output edge as transient returns them.
proc char::group_tables {measured input output states count loads cell} {
    set slews {}
    set tables {}
    for {set point 0} {$point < $count} {incr point} {
        set entries [lmap entry [dict get $measured [list $input $output $point]] {
            if {[lindex $entry 0] ni $states} {
                continue
            }
            set entry
        }]
        if {[llength $entries] != [llength $states]} {
            error "char: $cell: [llength $entries] of [llength $states] side states of $input to\
                $output ran at slew $point"
        }
        set slew [dict get [lindex $entries 0 1] rise slew]
        foreach entry $entries {
            if {abs([dict get [lindex $entry 1] rise slew] - $slew) > 1e-3 * $slew} {
                error "char: $cell: side states of $input to $output ran at different slews"
            }
        }
        lappend slews $slew
        foreach out_edge {rise fall} {
            set delays {}
            set transitions {}
            set energies {}
            for {set k 0} {$k < [llength $loads]} {incr k} {
                set choices {}
                foreach entry $entries {
                    lassign $entry side edges
                    lassign [lindex [dict get $edges $out_edge rows] $k] delay slew_out energy
                    lappend choices [list $side $delay $slew_out $energy]
                }
                lassign [worst $choices] side delay slew_out energy
                lappend delays $delay
                lappend transitions $slew_out
                lappend energies $energy
            }
            dict lappend tables cell_$out_edge $delays
            dict lappend tables ${out_edge}_transition $transitions
            dict lappend tables ${out_edge}_power $energies
        }
    }
    list $slews $tables
}
