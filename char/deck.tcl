namespace eval ::char {
    # output loads in F, one cell copy each; the estimate uses the middle one
    variable loads {0.5e-15 1.3e-15 3.2e-15 8e-15 20e-15}
    variable middle 2
    # input slews as multiples of the first delay estimate
    variable slew_factors {0.25 0.7 2 5 12}
    # each edge gets its ramp and this many estimated delays to settle
    variable settle 60
    # time steps per estimated delay
    variable resolution 50
    variable models /opt/pdk/sky130A/libs.tech/combined
    # junction conductance (S); signoff's [spice] options must give the same
    variable gmin 1e-21
    # Newton iterations of an operating point; at ss -40 C 0.4 V one state of mux2_1, with its
    # floating stack nodes, converges only after more than 100,000
    variable dc_iterations 1000000
}

# MODELS
# the same files, in the same order, as the decks that signoff simulates
proc char::model_lines {process} {
    variable models
    if {[info exists ::env(PDK_ROOT)]} {
        set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    }
    set continuous [file join $models continuous]
    set lines {
        ".param MC_MM_SWITCH=0"
        ".param MC_PR_SWITCH=0"
        ".param corner_factor=1"
        ".param process_mc_factor=1"
        ".param mismatch_factor=1"
    }
    foreach name [list parameters_fet_$process parameters_res_nom parameters_cap_nom models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $continuous $name.spice]"
    }
    lappend lines ".include [file join $models corners $process.spice]"
    lappend lines ".include [file join $models corners $process specialized_cells.spice]"
    lappend lines ".include [file join $models rescap res_typical__cap_typical.spice]"
    lappend lines ".include [file join $models rescap res_typical__cap_typical__lin.spice]"
    foreach line $lines {
        set file [lindex [regexp -inline {^\.include (.*)$} $line] 1]
        if {$file ne "" && ![file isfile $file]} {
            error "char: no model file $file"
        }
    }
    return $lines
}

# NETLIST PORTS
proc char::subckt_ports {netlist cell} {
    set text [read_text $netlist netlist]
    # join continuation lines before looking for the subckt line
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            return [lrange $fields 2 end]
        }
    }
    error "char: $netlist holds no subckt $cell"
}

# DECK
# Two decks run one cell at one corner.  The transient deck gives each copy of the cell its
# own load and its own VPWR and VPB sources, so that one transient fills a row of every
# table.  Each input is a ramp source set by parameters: lo_P is its level before the first
# edge (0 or 1) and mv_P is 1 if it moves.  The first transient only estimates the delay,
# and the slews and windows of the rest follow from it.  The leakage deck (part leakage)
# holds one copy and an operating point for each input state, because five copies of a cell
# with floating stack nodes need far more iterations than one.
proc char::deck {args} {
    variable middle
    variable slew_factors
    variable settle
    variable resolution
    set options [dict create loads $char::loads slews {} part transients {*}$args]
    foreach key {cell netlist corner record} {
        if {![dict exists $options $key]} {
            error "char: deck needs -$key"
        }
    }
    set cell [dict get $options cell]
    set record [dict get $options record]
    set corner [corner [dict get $options corner]]
    set vdd [dict get $corner vdd]
    set ports [subckt_ports [dict get $options netlist] $cell]
    set inputs [dict get $record inputs]
    set outputs [dict get $record outputs]
    foreach pin [concat $inputs $outputs] {
        if {$pin ni $ports} {
            error "char: $cell has no port $pin in its netlist"
        }
    }
    set loads [dict get $options loads]
    set slews [dict get $options slews]
    if {[llength $slews] == 0} {
        set points [lmap factor $slew_factors {list unit * $factor}]
    } else {
        set points [lmap slew $slews {list $slew}]
    }
    if {[llength $loads] <= $middle} {
        error "char: [llength $loads] loads are too few"
    }
    set part [dict get $options part]
    if {$part ni {transients leakage}} {
        error "char: no deck part $part"
    }
    set copies [expr {[llength $outputs] > 0 && $part eq "transients" ? [llength $loads] : 1}]

    set lines [list "* char $cell at [dict get $options corner]"]
    lappend lines {*}[model_lines [dict get $corner process]]
    set option ".option seed=1 gmin=$char::gmin method=gear reltol=1e-4\
        abstol=[dict get $corner abstol] chgtol=1e-18"
    if {$part eq "leakage"} {
        append option " itl1=$char::dc_iterations"
    }
    lappend lines $option
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=$vdd ramp=1e-12 lead=1e-12 half=1e-9"
    foreach pin $inputs {
        lappend lines ".param lo_$pin=0 mv_$pin=0"
    }
    lappend lines ".include \"[file normalize [dict get $options netlist]]\""

    # SUPPLIES
    lappend lines "vvgnd vgnd 0 0" "vvnb vnb 0 0"
    for {set k 0} {$k < $copies} {incr k} {
        lappend lines "vvpwr$k vpwr$k 0 {vdd}" "vvpb$k vpb$k 0 {vdd}"
    }

    # INPUTS
    # a rising edge at lead and a falling one half a period later, or the reverse
    foreach pin $inputs {
        set start "{vdd*lo_$pin}"
        set moved "{vdd*(lo_$pin+mv_$pin*(1-2*lo_$pin))}"
        lappend lines "vin_$pin in_$pin 0 pwl(0 $start {lead} $start {lead+ramp} $moved\
            {lead+half} $moved {lead+half+ramp} $start)"
    }

    # COPIES
    for {set k 0} {$k < $copies} {incr k} {
        set nodes {}
        foreach port $ports {
            if {$port in $inputs} {
                lappend nodes in_$port
            } elseif {$port in $outputs} {
                lappend nodes out${k}_$port
            } else {
                switch -- $port {
                    VPWR { lappend nodes vpwr$k }
                    VPB { lappend nodes vpb$k }
                    VGND { lappend nodes vgnd }
                    VNB { lappend nodes vnb }
                    default { error "char: $cell has port $port, which is no pin of its record" }
                }
            }
        }
        lappend lines "x$k $nodes $cell"
        foreach pin $outputs {
            lappend lines "cload${k}_$pin out${k}_$pin 0 [lindex $loads $k]"
        }
    }

    # CONTROL
    set saves {}
    foreach pin $inputs {
        lappend saves v(in_$pin) i(vin_$pin)
    }
    for {set k 0} {$k < $copies} {incr k} {
        foreach pin $outputs {
            lappend saves v(out${k}_$pin)
        }
        lappend saves i(vvpwr$k) i(vvpb$k)
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=10"

    # leakage in every input state
    set leakage {}
    if {$part eq "leakage"} {
        foreach state [states $inputs] {
            set name leak[llength $leakage]
            foreach pin $inputs {
                lappend lines "alterparam lo_$pin = [dict get $state $pin]" "alterparam mv_$pin = 0"
            }
            lappend lines reset op "wrdata $name.txt $saves" "destroy all"
            lappend leakage [list $name $state]
        }
    }

    # arcs, each side state with the first delay estimate before it
    # At the 0.4 V corners an operating point that does not converge falls back on ngspice's
    # transient op, which leaves the cell unsettled, so each transient there holds its start
    # state for hold estimated delays before its first edge.
    set runs {}
    set arcs [expr {$part eq "transients" ? [arcs $record] : {}}]
    set hold [dict get $corner hold]
    if {[llength $arcs] > 0} {
        set scale [dict get $corner scale]
        lassign [lindex $arcs 0] input output sides
        lassign [lindex $sides 0] side sense
        lappend lines {*}[drive $inputs $input $side]
        set ramp [expr {$scale / 10.0}]
        set lead [expr {$ramp + $hold * $scale}]
        set half [expr {400.0 * $scale}]
        lappend lines "alterparam ramp = $ramp" "alterparam lead = $lead" "alterparam half = $half" \
            reset "tran [expr {$scale / 50.0}] [expr {$lead + 2.0 * $half}] 0 [expr {$scale / 20.0}]"
        set out_first [expr {$sense eq "positive" ? "rise" : "fall"}]
        set out_second [expr {$sense eq "positive" ? "fall" : "rise"}]
        set level [expr {0.5 * $vdd}]
        set probe v(out${middle}_$output)
        lappend lines \
            "meas tran est_first trig v(in_$input) val=$level rise=1 targ $probe val=$level $out_first=1" \
            "meas tran est_second trig v(in_$input) val=$level fall=1 targ $probe val=$level $out_second=1" \
            "let unit = est_first" "if est_second > unit" "let unit = est_second" "end" \
            "set unit = \"\$&unit\"" "echo estimate = \$unit" "destroy all"
        foreach arc $arcs {
            lassign $arc input output sides
            foreach entry $sides {
                lassign $entry side sense
                lappend lines {*}[drive $inputs $input $side]
                for {set point 0} {$point < [llength $points]} {incr point} {
                    set name run[llength $runs]
                    lappend lines "let unit = \$unit" "let ramp = [lindex $points $point] / 0.6" \
                        "let half = ramp + unit * $settle" \
                        "let lead = ramp + unit * $hold" \
                        "let tstep = unit / $resolution" \
                        "let tstop = lead + 2 * half" \
                        "alterparam ramp = \$&ramp" "alterparam lead = \$&lead" "alterparam half = \$&half" \
                        reset "tran \$&tstep \$&tstop 0 \$&tstep" "wrdata $name.txt $saves" "destroy all"
                    lappend runs [list $name $input $output $side $sense $point]
                }
            }
        }
    }
    lappend lines quit .endc .end
    dict create text [join $lines \n]\n saves $saves leakage $leakage runs $runs copies $copies \
        loads $loads points [llength $points] outputs $outputs
}

# the moving input starts low; each side input holds its level
proc char::drive {inputs input side} {
    set lines {}
    foreach pin $inputs {
        if {$pin eq $input} {
            lappend lines "alterparam lo_$pin = 0" "alterparam mv_$pin = 1"
        } else {
            lappend lines "alterparam lo_$pin = [dict get $side $pin]" "alterparam mv_$pin = 0"
        }
    }
    return $lines
}
