namespace eval ::char {}

# READ WRDATA
# ngspice writes one header line of vector names (wr_vecnames) and one time column
# (wr_singlescale); every row must hold a number for each name, in rising time.
proc char::read_wrdata {path names} {
    set lines [split [string trim [read_text $path "simulation output"]] \n]
    if {[llength $lines] < 3} {
        error "char: $path holds [llength $lines] lines, too few for a transient"
    }
    set header [regsub -all {\s+} [string trim [lindex $lines 0]] " "]
    set wanted [list time {*}$names]
    if {[string tolower $header] ne [string tolower $wanted]} {
        error "char: $path has columns '$header', expected '$wanted'"
    }
    set count [llength $wanted]
    set columns [lrepeat $count {}]
    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "char: $path line $row has [llength $fields] fields, expected $count"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "char: $path line $row has '$field', not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "char: $path line $row goes back in time"
        }
        set previous $time
        for {set i 0} {$i < $count} {incr i} {
            lset columns $i end+1 [lindex $fields $i]
        }
    }
    set data {}
    foreach name $wanted column $columns {
        dict set data [string tolower $name] $column
    }
    return $data
}

# CROSSINGS
# The first time at or after $after where $values passes $level in the given sense,
# linearly interpolated between the simulated points.
proc char::crossing {times values level sense after} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $after} {
            continue
        }
        set t0 [lindex $times [expr {$i - 1}]]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$sense eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } elseif {$sense eq "fall"} {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        } else {
            error "char: unknown sense '$sense'"
        }
        if {!$hit} {
            continue
        }
        set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$t >= $after} {
            return $t
        }
    }
    error "char: no $sense crossing of $level after $after"
}

proc char::value_at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "char: time $t lies outside the simulation"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $t} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# DELAY AND SLEW
# Delay runs from the input's 50% point to the output's; slew is the 20 to 80% time.
# Under a slow input the output can pass 50% first, so both are searched from $after.
proc char::delay {times input output vdd in_sense out_sense after} {
    set level [expr {0.5 * $vdd}]
    set t_in [crossing $times $input $level $in_sense $after]
    set t_out [crossing $times $output $level $out_sense $after]
    expr {$t_out - $t_in}
}

proc char::slew {times values vdd sense after} {
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    if {$sense eq "rise"} {
        set t0 [crossing $times $values $low rise $after]
        set t1 [crossing $times $values $high rise $t0]
    } else {
        set t0 [crossing $times $values $high fall $after]
        set t1 [crossing $times $values $low fall $t0]
    }
    expr {$t1 - $t0}
}

# INTEGRALS
# Trapezoids over [t0, t1], with the ends interpolated.
proc char::integral {times values t0 t1} {
    if {$t1 < $t0} {
        error "char: integral from $t0 back to $t1"
    }
    set sum 0.0
    set tp $t0
    set vp [value_at $times $values $t0]
    foreach t $times v $values {
        if {$t <= $t0} {
            continue
        }
        if {$t >= $t1} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v + $vp) * ($t - $tp)}]
        set tp $t
        set vp $v
    }
    set v1 [value_at $times $values $t1]
    expr {$sum + 0.5 * ($v1 + $vp) * ($t1 - $tp)}
}

# SIDE STATES
# Each entry is {state delay slew energy}.  A timing group keeps the slowest delay with that
# state's energy, and the largest slew of any of its states.
proc char::worst {entries} {
    if {[llength $entries] == 0} {
        error "char: no side state to choose from"
    }
    set best [lindex $entries 0]
    set slew [lindex $best 2]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry 1] > [lindex $best 1]} {
            set best $entry
        }
        set slew [expr {max($slew, [lindex $entry 2])}]
    }
    lreplace $best 2 2 $slew
}
