namespace eval ::char {
    variable here [file dirname [file normalize [info script]]]
}
foreach part {text function corners} {
    source [file join $char::here $part.tcl]
}

# UNITS
# SI figures become ns, pF, nW and pJ (pF times V squared)
proc char::number {value} {
    if {![string is double -strict $value]} {
        error "char: '$value' is no number"
    }
    if {$value == 0} {
        return 0
    }
    format %.6g $value
}

proc char::scaled {values factor} {
    join [lmap value $values {number [expr {$value * $factor}]}] ", "
}

proc char::table_lines {indent name template slews loads rows factor} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{"]
    lappend lines "$pad    index_1 (\"[scaled $slews 1e9]\");"
    lappend lines "$pad    index_2 (\"[scaled $loads 1e12]\");"
    set quoted [lmap row $rows {format {"%s"} [scaled $row $factor]}]
    lappend lines "$pad    values ([join $quoted ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return $lines
}

# LEF AREA
proc char::lef_size {path cell} {
    set text [read_text $path LEF]
    # only the text between the cell's own MACRO and END lines counts
    if {![regexp -line "^\\s*MACRO\\s+$cell\\s*\$" $text]
            || ![regexp "(?w)^\\s*MACRO\\s+$cell\\s*\$(.*?)^\\s*END\\s+$cell\\s*\$" $text -> body]} {
        error "char: $path has no macro $cell"
    }
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {
        error "char: $path gives no SIZE for $cell"
    }
    list $width $height
}

# RESULTS
proc char::read_result {path} {
    set result [read_text $path "characterisation result"]
    if {[catch {dict size $result}]} {
        error "char: $path is no characterisation result"
    }
    foreach key {cell corner loads leakage pins arcs} {
        if {![dict exists $result $key]} {
            error "char: $path has no $key"
        }
    }
    return $result
}

# SLEW LIMIT
# index_1 of an arc, in ns
proc char::printed_slews {name arc} {
    set where "$name arc [dict get $arc input] to [dict get $arc output]"
    if {![dict exists $arc slews]} {
        error "char: $where has no slews"
    }
    set slews [dict get $arc slews]
    if {[catch {llength $slews} count] || $count == 0} {
        error "char: $where has slews '$slews', not a list of numbers"
    }
    set printed {}
    set last 0
    foreach slew $slews {
        # nan and inf pass as doubles
        if {![string is double -strict $slew] || [string match -nocase *n* $slew]} {
            error "char: $where has slews '$slews', not a list of numbers"
        }
        set value [number [expr {$slew * 1e9}]]
        if {$value <= $last} {
            error "char: $where has slews '$slews', not rising from above zero"
        }
        lappend printed $value
        set last $value
    }
    dict for {table rows} [dict get $arc tables] {
        if {[llength $rows] != $count} {
            error "char: $where has $count slews for [llength $rows] rows of $table"
        }
    }
    return $printed
}

# Largest slew of each input, over its arcs.  index_1 is the slew at the arc's input, so a
# limit there keeps the input's slews inside the cell's own tables.
proc char::slew_ends {name record result} {
    set driven [lmap arc [dict get $result arcs] {dict get $arc output}]
    foreach pin [dict get $record outputs] {
        if {$pin ni $driven && [llength [function_pins [dict get $record functions $pin]]] > 0} {
            error "char: $name has no arc to $pin"
        }
    }
    set ends {}
    foreach arc [dict get $result arcs] {
        set pin [dict get $arc input]
        set end [lindex [printed_slews $name $arc] end]
        if {![dict exists $ends $pin] || $end > [dict get $ends $pin]} {
            dict set ends $pin $end
        }
    }
    return $ends
}

# LIBRARY
# cells is a list of {name record lef result}
proc char::liberty {library corner_name cells} {
    set corner [corner $corner_name]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]

    # cells first, for the slew limit
    set entries {}
    set limit ""
    foreach entry $cells {
        lassign $entry name record_path lef result_path
        set record [read_record $record_path]
        set result [read_result $result_path]
        if {[dict get $result cell] ne $name || [dict get $result corner] ne $corner_name} {
            error "char: $result_path holds [dict get $result cell] at [dict get $result corner],\
                not $name at $corner_name"
        }
        set ends [slew_ends $name $record $result]
        foreach end [dict values $ends] {
            if {$limit eq "" || $end > $limit} {
                set limit $end
            }
        }
        lappend entries [list $name $record [lef_size $lef $name] $result $ends]
    }
    if {$limit eq ""} {
        error "char: no cell of $library has an arc at $corner_name, so nothing sets its slew limit"
    }

    set lines [list "/* Written by char/liberty.tcl from ngspice runs of the extracted netlists. */"]
    lappend lines "library (\"${library}__$corner_name\") \{"
    foreach line [list \
            {technology ("cmos");} \
            {delay_model : "table_lookup";} \
            {time_unit : "1ns";} \
            {voltage_unit : "1V";} \
            {current_unit : "1mA";} \
            {pulling_resistance_unit : "1kohm";} \
            {leakage_power_unit : "1nW";} \
            {capacitive_load_unit (1, "pf");} \
            "nom_process : 1;" \
            "nom_temperature : [number $temp];" \
            "nom_voltage : [number $vdd];" \
            "operating_conditions (\"$corner_name\") \{" \
            "    process : 1;" \
            "    temperature : [number $temp];" \
            "    voltage : [number $vdd];" \
            "\}" \
            "default_operating_conditions : \"$corner_name\";" \
            "voltage_map (\"VPWR\", [number $vdd]);" \
            "voltage_map (\"VPB\", [number $vdd]);" \
            {voltage_map ("VGND", 0);} \
            {voltage_map ("VNB", 0);} \
            {input_threshold_pct_rise : 50;} \
            {input_threshold_pct_fall : 50;} \
            {output_threshold_pct_rise : 50;} \
            {output_threshold_pct_fall : 50;} \
            {slew_lower_threshold_pct_rise : 20;} \
            {slew_lower_threshold_pct_fall : 20;} \
            {slew_upper_threshold_pct_rise : 80;} \
            {slew_upper_threshold_pct_fall : 80;} \
            {slew_derate_from_library : 1;} \
            {default_cell_leakage_power : 0;} \
            {default_fanout_load : 1;} \
            {default_inout_pin_cap : 0;} \
            {default_input_pin_cap : 0;} \
            {default_output_pin_cap : 0;} \
            {default_leakage_power_density : 0;} \
            "default_max_transition : $limit;" \
            "lu_table_template (\"delay_5x5\") \{" \
            {    variable_1 : input_net_transition;} \
            {    variable_2 : total_output_net_capacitance;} \
            {    index_1 ("1, 2, 3, 4, 5");} \
            {    index_2 ("1, 2, 3, 4, 5");} \
            "\}" \
            "power_lut_template (\"energy_5x5\") \{" \
            {    variable_1 : input_transition_time;} \
            {    variable_2 : total_output_net_capacitance;} \
            {    index_1 ("1, 2, 3, 4, 5");} \
            {    index_2 ("1, 2, 3, 4, 5");} \
            "\}"] {
        lappend lines "    $line"
    }
    foreach entry $entries {
        lappend lines "" {*}[cell_lines {*}$entry $limit]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc char::cell_lines {name record size result ends limit} {
    lassign $size width height
    set inputs [dict get $record inputs]
    set outputs [dict get $record outputs]
    set lines [list "    cell (\"$name\") \{"]
    lappend lines "        area : [number [expr {$width * $height}]];"

    # leakage, the mean over the input states as the cell's own
    set sum 0.0
    set states [dict get $result leakage]
    if {[llength $states] == 0} {
        error "char: $name has no leakage figure"
    }
    foreach entry $states {
        set sum [expr {$sum + [lindex $entry 1]}]
    }
    lappend lines "        cell_leakage_power : [number [expr {$sum / [llength $states] * 1e9}]];"
    if {[llength $inputs] > 0} {
        foreach entry $states {
            lassign $entry state value
            lappend lines "        leakage_power () \{" \
                "            when : \"[when $state]\";" \
                "            value : [number [expr {$value * 1e9}]];" \
                "            related_pg_pin : \"VPWR\";" \
                "        \}"
        }
    }
    if {[dict get $record bench] ne ""} {
        lappend lines "        dont_use : true;" "        dont_touch : true;"
    }

    # supply pins
    lappend lines \
        "        pg_pin (\"VPWR\") \{" \
        "            pg_type : \"primary_power\";" \
        "            voltage_name : \"VPWR\";" \
        "        \}" \
        "        pg_pin (\"VGND\") \{" \
        "            pg_type : \"primary_ground\";" \
        "            voltage_name : \"VGND\";" \
        "        \}"
    if {[llength $outputs] > 0} {
        lappend lines \
            "        pg_pin (\"VPB\") \{" \
            "            pg_type : \"nwell\";" \
            "            physical_connection : \"device_layer\";" \
            "            voltage_name : \"VPB\";" \
            "        \}" \
            "        pg_pin (\"VNB\") \{" \
            "            pg_type : \"pwell\";" \
            "            physical_connection : \"device_layer\";" \
            "            voltage_name : \"VNB\";" \
            "        \}"
    }

    foreach pin $inputs {
        if {![dict exists $result pins $pin]} {
            error "char: $name has no capacitance for $pin"
        }
        set rise [dict get $result pins $pin rise_capacitance]
        set fall [dict get $result pins $pin fall_capacitance]
        lappend lines \
            "        pin (\"$pin\") \{" \
            "            direction : input;" \
            "            capacitance : [number [expr {0.5 * ($rise + $fall) * 1e12}]];" \
            "            rise_capacitance : [number [expr {$rise * 1e12}]];" \
            "            fall_capacitance : [number [expr {$fall * 1e12}]];"
        if {[dict exists $ends $pin] && [dict get $ends $pin] < $limit} {
            lappend lines "            max_transition : [dict get $ends $pin];"
        }
        lappend lines \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";" \
            "        \}"
    }

    # the timing groups of each input and output, one per sense
    set groups {}
    foreach arc [dict get $result arcs] {
        set key [list [dict get $arc input] [dict get $arc output]]
        set sense [dict get $arc sense]
        if {$sense ni {positive_unate negative_unate}} {
            error "char: $name arc [join $key " to "] has sense '$sense'"
        }
        if {[dict exists $groups $key] && $sense in [dict get $groups $key]} {
            error "char: $name has two $sense arcs from [join $key " to "]"
        }
        dict lappend groups $key $sense
    }

    set loads [dict get $result loads]
    foreach pin $outputs {
        lappend lines \
            "        pin (\"$pin\") \{" \
            "            direction : output;" \
            "            function : \"[dict get $record functions $pin]\";" \
            "            max_capacitance : [number [expr {[lindex $loads end] * 1e12}]];" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";"
        foreach arc [dict get $result arcs] {
            if {[dict get $arc output] ne $pin} {
                continue
            }
            set slews [dict get $arc slews]
            set tables [dict get $arc tables]
            lappend lines \
                "            timing () \{" \
                "                related_pin : \"[dict get $arc input]\";" \
                "                timing_sense : [dict get $arc sense];" \
                "                timing_type : combinational;"
            foreach table {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines {*}[table_lines 16 $table delay_5x5 $slews $loads \
                    [dict get $tables $table] 1e9]
            }
            lappend lines "            \}" \
                "            internal_power () \{" \
                "                related_pin : \"[dict get $arc input]\";" \
                "                related_pg_pin : \"VPWR\";"
            # an input with a group of each sense gives each group's energy under its side states
            if {[llength [dict get $groups [list [dict get $arc input] $pin]]] > 1} {
                lappend lines "                when : \"[group_when $name $arc]\";"
            }
            foreach {table key} {rise_power rise_power fall_power fall_power} {
                lappend lines {*}[table_lines 16 $table energy_5x5 $slews $loads \
                    [dict get $tables $key] 1e12]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# the side states of an arc as a Liberty condition
proc char::group_when {name arc} {
    set where "$name arc [dict get $arc input] to [dict get $arc output]"
    if {![dict exists $arc states] || [catch {llength [dict get $arc states]} count] || $count == 0} {
        error "char: $where gives no side states"
    }
    set terms {}
    foreach state [dict get $arc states] {
        if {[catch {dict size $state} size] || $size == 0} {
            error "char: $where has side state '$state', which names no pin"
        }
        lappend terms [when $state]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    join [lmap term $terms {string cat ( $term )}] " | "
}

# usage: tclsh char/liberty.tcl LIBRARY CORNER OUT {NAME RECORD LEF RESULT} ...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh char/liberty.tcl LIBRARY CORNER OUT NAME:RECORD:LEF:RESULT ..."
        exit 2
    }
    lassign $argv library corner out
    set cells [lmap spec [lrange $argv 3 end] {split $spec :}]
    try {
        set text [char::liberty $library $corner $cells]
    } on error message {
        puts stderr $message
        exit 1
    }
    char::write_text $out $text
}
