namespace eval ::char {
    # an output must end each window within this share of the supply from its rail
    variable settled 0.02
}

# NGSPICE
# The deck runs as NAME.sp with its log in NAME.log.  A transient deck may let an operating
# point fall back on ngspice's transient op (fallback 1), because its transients check that
# the cell has settled before their first edge.
proc char::simulate {folder deck {name char} {fallback 0}} {
    file mkdir $folder
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $file
    set file [open [file join $folder $name.sp] w]
    puts -nonewline $file $deck
    close $file

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    } finally {
        cd $here
    }
    set log [file join $folder $name.log]
    if {$status} {
        error "char: ngspice failed in $folder: [string range $message 0 200]"
    }
    check_log $log $fallback
}

# ngspice goes on after many errors, so its log is read for them.  With fallback, the
# stepping warnings of an operating point pass where as many transient ops finished as started.
proc char::check_log {log {fallback 0}} {
    set text [read_text $log "ngspice log"]
    set started 0
    set finished 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$fallback && [regexp {^Warning: (?:Dynamic gmin|True gmin|spice3 gmin|source) stepping failed$} $line]} {
            continue
        }
        if {$line eq "Note: Transient op started"} {
            incr started
        } elseif {$line eq "Note: Transient op finished successfully"} {
            incr finished
        }
        if {[regexp -nocase {error|failed|too small|aborted|singular|no such vector|fatal} $line]} {
            error "char: $log: $line"
        }
    }
    if {$started != $finished} {
        error "char: $log: $started transient ops started and $finished finished"
    }
    if {![string match "*ngspice*done*" $text]} {
        error "char: $log does not end as a finished ngspice run"
    }
}

# LEAKAGE
# Power from VPWR and VPB of every copy, in W, averaged over the copies.
proc char::supply_power {data vdd copies index} {
    set sum 0.0
    for {set k 0} {$k < $copies} {incr k} {
        foreach source [list i(vvpwr$k) i(vvpb$k)] {
            set sum [expr {$sum - $vdd * [lindex [dict get $data $source] $index]}]
        }
    }
    expr {$sum / $copies}
}

proc char::leakage {folder setup vdd} {
    set result {}
    foreach entry [dict get $setup leakage] {
        lassign $entry name state
        set data [read_op [file join $folder $name.txt] [dict get $setup saves]]
        lappend result [list $state [supply_power $data $vdd [dict get $setup copies] 0]]
    }
    return $result
}

# wrdata after an operating point writes one row whose first column is a node voltage
proc char::read_op {path names} {
    set lines [split [string trim [read_text $path "simulation output"]] \n]
    if {[llength $lines] != 2} {
        error "char: $path holds [llength $lines] lines, expected a header and one row"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set fields [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[string tolower [lrange $header 1 end]] ne [string tolower $names]
            || [llength $fields] != [llength $header]} {
        error "char: $path has columns '[lrange $header 1 end]', expected '$names'"
    }
    set data {}
    foreach name [lrange $header 1 end] field [lrange $fields 1 end] {
        if {![string is double -strict $field] || [string match -nocase *n* $field]} {
            error "char: $path has '$field' for $name, not a number"
        }
        dict set data [string tolower $name] [list $field]
    }
    return $data
}

# ONE TRANSIENT
# The input rises at lead and falls half a period later.  For each copy and each edge:
# delay, output slew, and internal energy (from VPWR and VPB, less the static power at
# the end of the window and the C V^2 of each output load that rises in it).  The input's
# charge over its swing gives the pin capacitance.
proc char::transient {path setup run vdd loads} {
    variable settled
    lassign $run name input output side sense
    set copies [dict get $setup copies]
    set data [read_wrdata $path [dict get $setup saves]]
    set times [dict get $data time]
    set vin [dict get $data [string tolower v(in_$input)]]
    set iin [dict get $data [string tolower i(vin_$input)]]
    set end [lindex $times end]

    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set t_rise [crossing $times $vin $low rise 0]
    set t_fall [crossing $times $vin $high fall $t_rise]
    set slew_in [slew $times $vin $vdd rise 0]
    set slew_back [slew $times $vin $vdd fall $t_rise]
    # the window of each edge starts where its ramp does
    set ramp [expr {$slew_in / 0.6}]
    set start_rise [expr {$t_rise - 0.2 * $ramp}]
    set start_fall [expr {$t_fall - 0.2 * $ramp}]
    set windows [list rise $start_rise $start_fall fall $start_fall $end]

    # before its first edge each copy must sit at its rail, however its operating point was found
    set first [expr {$sense eq "positive" ? 0.0 : $vdd}]
    for {set k 0} {$k < $copies} {incr k} {
        set vout [dict get $data [string tolower v(out${k}_$output)]]
        set before [value_at $times $vout $start_rise]
        if {abs($before - $first) > $settled * $vdd} {
            error "char: $path: copy $k of $output is at $before V before its first edge, not settled"
        }
    }

    set edges {}
    foreach {in_edge t0 t1} $windows {
        set out_edge [expr {($in_edge eq "rise") == ($sense eq "positive") ? "rise" : "fall"}]
        set static [expr {-[value_at $times $iin $t1]}]
        set charge [expr {-[integral $times $iin $t0 $t1] - $static * ($t1 - $t0)}]
        set capacitance [expr {abs($charge) / $copies / $vdd}]
        set rows {}
        for {set k 0} {$k < $copies} {incr k} {
            set vout [dict get $data [string tolower v(out${k}_$output)]]
            set last [value_at $times $vout $t1]
            set rail [expr {$out_edge eq "rise" ? $vdd : 0.0}]
            if {abs($last - $rail) > $settled * $vdd} {
                error "char: $path: copy $k of $output ends its $out_edge window at $last V, not settled"
            }
            set delay [delay $times $vin $vout $vdd $in_edge $out_edge $t0]
            set slew_out [slew $times $vout $vdd $out_edge $t0]
            set energy 0.0
            foreach source [list i(vvpwr$k) i(vvpb$k)] {
                set current [dict get $data $source]
                set static_supply [expr {-[value_at $times $current $t1]}]
                set energy [expr {$energy - $vdd * [integral $times $current $t0 $t1]
                    - $vdd * $static_supply * ($t1 - $t0)}]
            }
            # every output of the copy that rises took its load's charge from the supply
            foreach pin [dict get $setup outputs] {
                set wave [dict get $data [string tolower v(out${k}_$pin)]]
                if {[value_at $times $wave $t0] < 0.5 * $vdd
                        && [value_at $times $wave $t1] > 0.5 * $vdd} {
                    set energy [expr {$energy - [lindex $loads $k] * $vdd * $vdd}]
                }
            }
            lappend rows [list $delay $slew_out $energy]
        }
        dict set edges $out_edge [dict create input_edge $in_edge slew $slew_in \
            capacitance $capacitance rows $rows]
    }
    if {abs($slew_back - $slew_in) > 1e-3 * $slew_in} {
        error "char: $path: the input's edges differ in slew"
    }
    return $edges
}
