namespace eval ::side_states {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the bound on a re-simulated delay or slew, as a share and in ns
    variable share 0.05
    variable floor 0.002
    # an output within this share of the supply from its rail counts as settled
    variable settled 0.02
    # largest time steps per smallest table figure at the point
    variable resolution 100
    # greatest table figures at the point that the output gets to settle after each ramp
    variable settle 20
}
foreach part {text function corners analyse deck verilog} {
    source [file join $side_states::root char $part.tcl]
}

# LIBERTY
# the load unit in farads
proc side_states::load_unit {library} {
    set path $char::verilog::path
    set arguments [char::verilog::single $library complex capacitive_load_unit library]
    lassign $arguments count unit
    if {[llength $arguments] != 2 || ![string is double -strict $count]} {
        error "$path: capacitive_load_unit is '$arguments', not a count and a unit"
    }
    switch -- [string tolower $unit] {
        pf { return [expr {$count * 1e-12}] }
        ff { return [expr {$count * 1e-15}] }
    }
    error "$path: capacitive_load_unit is in $unit, not pf or ff"
}

# The bench measures delay at 50% and slew from 20 to 80% of a straight ramp, so a library
# that says otherwise is refused rather than misread.
proc side_states::check_thresholds {library} {
    set path $char::verilog::path
    set expected {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1
    }
    dict for {name value} $expected {
        foreach statement [char::verilog::members $library attribute $name] {
            set given [lindex $statement 2]
            if {![string is double -strict $given] || $given != $value} {
                error "$path: $name is $given, and this bench reads only $value"
            }
        }
    }
}

# the pin groups of a cell with that direction, as {NAME GROUP}
proc side_states::pins {cell direction} {
    set path $char::verilog::path
    set name [lindex $cell 2 0]
    set pins {}
    foreach group [char::verilog::members $cell group pin] {
        if {[llength [lindex $group 2]] != 1} {
            error "$path: cell $name has a pin group with [llength [lindex $group 2]] names"
        }
        set pin [lindex $group 2 0]
        set given [char::verilog::single $group attribute direction "pin $pin of $name"]
        if {$given eq $direction} {
            lappend pins $pin $group
        }
    }
    return $pins
}

# the timing groups of an output, each checked for what this bench cannot read
proc side_states::timings {pin_group where} {
    set path $char::verilog::path
    set timings [char::verilog::members $pin_group group timing]
    foreach timing $timings {
        set related [char::verilog::single $timing attribute related_pin "a timing group of $where"]
        if {[llength $related] != 1} {
            error "$path: a timing group of $where is related to several pins ($related)"
        }
        if {[llength [char::verilog::members $timing attribute when]] > 0} {
            error "$path: the timing group of $where from $related has a when, which is not read here"
        }
        foreach type [char::verilog::members $timing attribute timing_type] {
            if {[lindex $type 2] ne "combinational"} {
                error "$path: the timing group of $where from $related is [lindex $type 2],\
                    which is not read here"
            }
        }
    }
    return $timings
}

# SIDE STATES
# the characteriser's side states of input, once the function reads only inputs
proc side_states::states {function inputs input} {
    foreach pin [char::function_pins $function] {
        if {$pin ni $inputs} {
            error "function '$function' reads $pin, which is no input of the cell"
        }
    }
    char::side_states $function $inputs $input
}

# the one timing group from input whose sense covers a side state of that sense
proc side_states::covering {timings input sense where} {
    set path $char::verilog::path
    set senses [dict get {positive {positive_unate non_unate} negative {negative_unate non_unate}} $sense]
    set found {}
    foreach timing $timings {
        if {[char::verilog::single $timing attribute related_pin "a timing group of $where"] ne $input} {
            continue
        }
        set given [char::verilog::single $timing attribute timing_sense \
            "the timing group of $where from $input"]
        if {$given in $senses} {
            lappend found $timing
        }
    }
    if {[llength $found] == 0} {
        error "$path: $where has no timing group from $input that covers a $sense side state"
    }
    if {[llength $found] > 1} {
        error "$path: $where has [llength $found] timing groups from $input that cover a $sense\
            side state, and it must have one"
    }
    lindex $found 0
}

# The entry of each table at the largest index_1 and smallest index_2, all four tables at
# one point, in library units.
proc side_states::point {timing where} {
    set path $char::verilog::path
    set result {}
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        set place "$name of $where"
        lassign [char::verilog::grid $timing $name $where] rows columns values

        set row [lsearch -exact -real $rows [tcl::mathfunc::max {*}$rows]]
        set column [lsearch -exact -real $columns [tcl::mathfunc::min {*}$columns]]
        set slew [lindex $rows $row]
        set load [lindex $columns $column]
        if {[dict exists $result slew]
                && ([dict get $result slew] != $slew || [dict get $result load] != $load)} {
            error "$path: $place ends at slew $slew and load $load, where the other tables\
                of its group end at [dict get $result slew] and [dict get $result load]"
        }
        dict set result slew $slew
        dict set result load $load
        dict set result $name [lindex $values $row $column]
    }
    return $result
}

# Every side state of every input that moves an output with timing groups, each with the
# entries of its covering group at the point.
proc side_states::cases {library cell_name} {
    check_thresholds $library
    set cell [char::verilog::cell $library $cell_name]
    set inputs [dict keys [pins $cell input]]
    set cases {}
    foreach {output group} [pins $cell output] {
        set where "$cell_name pin $output"
        set timings [timings $group $where]
        if {[llength $timings] == 0} {
            continue
        }
        set function [char::verilog::single $group attribute function $where]
        foreach input $inputs {
            foreach entry [states $function $inputs $input] {
                lassign $entry side sense
                set timing [covering $timings $input $sense $where]
                set point [point $timing "$where from $input"]
                lappend cases [dict create input $input output $output side $side sense $sense \
                    point $point]
            }
        }
    }
    if {[llength $cases] == 0} {
        error "$char::verilog::path: cell $cell_name has no timing group to judge"
    }
    return $cases
}

# FIGURES
# Measured over its bound, 5% or 2 ps above the table, whichever is larger,
# all in ns.  At 0.4 V a slow input can give a negative delay, so where either delay is not
# positive both are taken from the start of the input ramp (offset, half the ramp) instead.
proc side_states::ratio {measured table {offset 0}} {
    variable share
    variable floor
    foreach {what value} [list measured $measured table $table offset $offset] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "the $what figure is '$value', not a number"
        }
    }
    set bound [expr {$table + max($share * abs($table), $floor)}]
    if {$measured > 0 && $table > 0} {
        return [expr {$measured / $bound}]
    }
    set measured [expr {$measured + $offset}]
    set bound [expr {$bound + $offset}]
    if {$measured <= 0 || $bound <= 0} {
        error "a measured $measured ns against a bound of $bound ns can't be judged,\
            because one of them is not positive"
    }
    expr {$measured / $bound}
}

proc side_states::greatest {values} {
    if {[llength $values] == 0} {
        error "no figure to choose from"
    }
    tcl::mathfunc::max {*}$values
}

proc side_states::settled {value rail vdd where} {
    variable settled
    if {abs($value - $rail) > $settled * $vdd} {
        error "$where is at $value V, more than [format %g [expr {100 * $settled}]]% of the supply\
            from its rail at [format %g $rail] V"
    }
}

# the two output edges of a case, in the order they happen
proc side_states::edges {sense} {
    expr {$sense eq "positive" ? {rise fall} : {fall rise}}
}

proc side_states::describe {case} {
    set terms [lmap {pin value} [dict get $case side] {string cat $pin " " $value}]
    set state [expr {[llength $terms] > 0 ? [join $terms ", "] : "no side input"}]
    string cat [dict get $case input] " to " [dict get $case output] " with " $state \
        " (" [dict get $case sense] ")"
}

# Lines for each case and edge, and both figures, from the measured values in ns.
# measured holds, per case, {EDGE {delay D slew S}} for both output edges.
proc side_states::judge {cases measured} {
    set lines {}
    set delays {}
    set slews {}
    foreach case $cases values $measured {
        set point [dict get $case point]
        foreach edge [edges [dict get $case sense]] {
            set delay [dict get $values $edge delay]
            set slew [dict get $values $edge slew]
            set table_delay [dict get $point cell_$edge]
            set table_slew [dict get $point ${edge}_transition]
            set offset [expr {[dict get $point slew] / 0.6 / 2.0}]
            set delay_ratio [ratio $delay $table_delay $offset]
            set slew_ratio [ratio $slew $table_slew]
            lappend delays $delay_ratio
            lappend slews $slew_ratio
            set note ""
            if {$delay <= 0 || $table_delay <= 0} {
                set note " from the start of the input ramp"
            }
            lappend lines [format "%s, %s %s: delay %.6g ns against %.6g ns, ratio %.4f%s,\
                slew %.6g ns against %.6g ns, ratio %.4f" [describe $case] \
                [dict get $case output] $edge $delay $table_delay $delay_ratio $note \
                $slew $table_slew $slew_ratio]
        }
    }
    list $lines [greatest $slews] [greatest $delays]
}

# DECK
proc side_states::number {value} {
    format %.10g $value
}

# One copy of the cell and one transient per case: the input rises, the output settles,
# and the input falls.  Times come in s from the tables' ns, and loads in F from the
# tables' units through unit.
proc side_states::deck {args} {
    variable resolution
    variable settle
    set options [dict create {*}$args]
    foreach key {cell ports cases vdd abstol header netlist unit} {
        if {![dict exists $options $key]} {
            error "deck needs $key"
        }
    }
    dict with options {}
    set inputs [lsort -unique [lmap case $cases {dict get $case input}]]
    foreach case $cases {
        lappend inputs {*}[dict keys [dict get $case side]]
    }
    set inputs [lsort -unique $inputs]
    set outputs [lsort -unique [lmap case $cases {dict get $case output}]]

    set lines [list "* side states of $cell"]
    lappend lines ".include \"$header\"" ".include \"$netlist\""
    lappend lines ".option gmin=$char::gmin abstol=$abstol reltol=1e-4 chgtol=1e-18 method=gear\
        itl1=$char::dc_iterations"
    lappend lines ".param lead=1e-9 ramp=1e-9 half=1e-8 output_load=1e-15"
    foreach pin $inputs {
        lappend lines ".param lo_$pin=0 hi_$pin=0"
    }

    # SUPPLIES
    lappend lines "vvpwr vpwr 0 $vdd" "vvpb vpb 0 $vdd" "vvgnd vgnd 0 0" "vvnb vnb 0 0"

    # INPUTS
    foreach pin $inputs {
        set low "{$vdd*lo_$pin}"
        set high "{$vdd*hi_$pin}"
        lappend lines "vin_$pin in_$pin 0 pwl(0 $low {lead} $low {lead+ramp} $high\
            {lead+half} $high {lead+half+ramp} $low)"
    }

    # CELL
    set nodes {}
    foreach port $ports {
        if {$port in $inputs} {
            lappend nodes in_$port
        } elseif {$port in $outputs} {
            lappend nodes out_$port
        } else {
            switch -- $port {
                VPWR { lappend nodes vpwr }
                VPB { lappend nodes vpb }
                VGND { lappend nodes vgnd }
                VNB { lappend nodes vnb }
                default { error "$cell has port $port, which is no pin of its Liberty" }
            }
        }
    }
    foreach pin [concat $inputs $outputs] {
        if {$pin ni $ports} {
            error "$cell has no port $pin in its netlist"
        }
    }
    lappend lines "xcell $nodes $cell"
    foreach pin $outputs {
        lappend lines "cload_$pin out_$pin 0 {output_load}"
    }
    lappend lines ".save [join [lmap pin [concat $inputs $outputs] {
        expr {$pin in $inputs ? "v(in_$pin)" : "v(out_$pin)"}
    }]]"

    # CONTROL
    lappend lines .control "set num_threads=1"
    set half_vdd [number [expr {0.5 * $vdd}]]
    set low_vdd [number [expr {0.2 * $vdd}]]
    set high_vdd [number [expr {0.8 * $vdd}]]
    set index 0
    foreach case $cases {
        set point [dict get $case point]
        # a delay counts by its size, because it may be negative
        set figures [lmap name {cell_rise rise_transition cell_fall fall_transition} {
            expr {abs([dict get $point $name]) * 1e-9}
        }]
        set smallest [tcl::mathfunc::min {*}$figures]
        set largest [tcl::mathfunc::max {*}$figures]
        if {$smallest <= 0} {
            error "[describe $case] has a table figure of 0 at its point"
        }
        set step [number [expr {$smallest / $resolution}]]
        set ramp [number [expr {[dict get $point slew] * 1e-9 / 0.6}]]
        set lead [number $largest]
        set half [number [expr {$ramp + $settle * $largest}]]
        set second [number [expr {$lead + $half}]]
        set stop [number [expr {$lead + 2.0 * $half}]]
        # a measure at the stop time itself may fall outside the run by rounding
        set last [number [expr {$stop - $step}]]
        set input [dict get $case input]
        set output v(out_[dict get $case output])

        foreach pin $inputs {
            if {$pin eq $input} {
                set low 0
                set high 1
            } else {
                set low [dict get $case side $pin]
                set high $low
            }
            lappend lines "alterparam lo_$pin = $low" "alterparam hi_$pin = $high"
        }
        set load [number [expr {[dict get $point load] * $unit}]]
        lappend lines "alterparam lead = $lead" "alterparam ramp = $ramp" "alterparam half = $half" \
            "alterparam output_load = $load" reset "tran $step $stop 0 $step"

        set name c$index
        lappend lines "meas tran ${name}_start find $output at=$lead" \
            "meas tran ${name}_middle find $output at=$second" \
            "meas tran ${name}_end find $output at=$last"
        foreach edge [edges [dict get $case sense]] in_edge {rise fall} \
                after [list "" " td=$second"] {
            set from [expr {$edge eq "rise" ? $low_vdd : $high_vdd}]
            set to [expr {$edge eq "rise" ? $high_vdd : $low_vdd}]
            lappend lines "meas tran ${name}_delay_$edge trig v(in_$input) val=$half_vdd\
                $in_edge=1$after targ $output val=$half_vdd $edge=1$after" \
                "meas tran ${name}_slew_$edge trig $output val=$from $edge=1$after\
                targ $output val=$to $edge=1$after"
        }
        lappend lines "destroy all"
        incr index
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

# the names of the measures of each case, as the deck writes them
proc side_states::names {count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        foreach measure {start middle end delay_rise slew_rise delay_fall slew_fall} {
            lappend names c${index}_$measure
        }
    }
    return $names
}

# NETLIST PORTS
# A models configuration hands over a netlist that only includes the configured one, so
# included files are read too.
proc side_states::ports {netlist cell {depth 0}} {
    if {$depth > 4} {
        error "$netlist nests its includes more than four deep"
    }
    if {![catch {char::subckt_ports $netlist $cell} found]} {
        return $found
    }
    foreach line [split [char::read_text $netlist netlist] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"]+?)"?\s*$} $line -> included]} {
            set included [file join [file dirname $netlist] $included]
            if {![catch {ports $included $cell [expr {$depth + 1}]} found]} {
                return $found
            }
        }
    }
    error "$netlist holds no subckt $cell"
}

# SIMULATION
proc side_states::simulate {folder deck} {
    char::simulate $folder $deck side_states
    set log [file join $folder side_states.log]
    check_log $log
    return $log
}

# The characteriser's own reading of the log, and no fallback at all: each operating
# point here holds one copy and must converge within its iteration limit.
proc side_states::check_log {log} {
    char::check_log $log 0
    foreach line [split [char::read_text $log "ngspice log"] \n] {
        if {[regexp {Transient op} $line]} {
            error "$log: [string trim $line]"
        }
    }
}

# each named measure of the log, by name
proc side_states::measures {log names} {
    set text [char::read_text $log "ngspice log"]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$log gives no $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$log gives '$value' for $name, not a number"
        }
        dict set result $name $value
    }
    return $result
}

# Checks each case's output against its rails and returns its measured edges in ns.
proc side_states::measured {cases values vdd} {
    set index 0
    set result {}
    foreach case $cases {
        set name c$index
        set first [expr {[dict get $case sense] eq "positive" ? 0.0 : $vdd}]
        set second [expr {$vdd - $first}]
        set where "[describe $case], the output"
        settled [dict get $values ${name}_start] $first $vdd "$where before its first edge"
        settled [dict get $values ${name}_middle] $second $vdd "$where before its second edge"
        settled [dict get $values ${name}_end] $first $vdd "$where at the end"
        set edges {}
        foreach edge {rise fall} {
            dict set edges $edge delay [expr {[dict get $values ${name}_delay_$edge] * 1e9}]
            dict set edges $edge slew [expr {[dict get $values ${name}_slew_$edge] * 1e9}]
        }
        lappend result $edges
        incr index
    }
    return $result
}

# MAIN
proc side_states::run {library_name cell_name} {
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set, so this is no signoff run"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)
    set library [char::verilog::library [file join lib ${library_name}__$corner.lib]]
    set cases [cases $library $cell_name]

    set deck [deck cell $cell_name ports [ports $::env(SIGNOFF_NETLIST) $cell_name] \
        cases $cases vdd $vdd abstol [dict get [char::corner $corner] abstol] \
        header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) unit [load_unit $library]]
    set log [simulate $::env(SIGNOFF_DIR) $deck]
    set values [measures $log [names [llength $cases]]]
    judge $cases [measured $cases $values $vdd]
}

# usage: tclsh benches/side_states.tcl LIBRARY CELL, from the project's root under signoff
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh benches/side_states.tcl LIBRARY CELL"
        exit 2
    }
    try {
        lassign [side_states::run {*}$argv] lines slew_ratio delay_ratio
    } on error message {
        puts stderr "side_states: [string map {\n " "} $message]"
        exit 1
    }
    foreach line $lines {
        puts $line
    }
    puts [format "slew_ratio = %.4f" $slew_ratio]
    puts [format "delay_ratio = %.4f" $delay_ratio]
}
