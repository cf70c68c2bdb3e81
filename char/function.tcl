namespace eval ::char {}

# CELL RECORD
# A record is a Tcl script of three commands, read in a safe interpreter:
#   input A        an input pin
#   output Y {!A}  an output pin and its Liberty function
#   bench NAME     a cell with no logic, judged by that bench instead
proc char::read_record {path} {
    set text [read_text $path "cell record"]

    set interp [interp create -safe]
    variable record [dict create inputs {} outputs {} functions {} bench ""]
    foreach command {input output bench} {
        interp alias $interp $command {} char::record_$command
    }
    try {
        $interp eval $text
    } on error message {
        error "char: $path: $message"
    } finally {
        interp delete $interp
    }

    if {[dict get $record bench] eq "" && [llength [dict get $record outputs]] == 0} {
        error "char: $path names no output and no bench"
    }
    foreach output [dict get $record outputs] {
        set function [dict get $record functions $output]
        foreach name [function_pins $function] {
            if {$name ni [dict get $record inputs]} {
                error "char: $path: the function of $output reads '$name', which is no input"
            }
        }
    }
    return $record
}

proc char::record_input {name} {
    variable record
    check_name $name
    if {$name in [dict get $record inputs]} {
        error "input $name is named twice"
    }
    dict lappend record inputs $name
}

proc char::record_output {name function} {
    variable record
    check_name $name
    if {$name in [dict get $record outputs]} {
        error "output $name is named twice"
    }
    function_pins $function
    dict lappend record outputs $name
    dict set record functions $name $function
}

proc char::record_bench {name} {
    variable record
    check_name $name
    dict set record bench $name
}

proc char::check_name {name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "'$name' is no pin name"
    }
}

# FUNCTIONS
# Liberty functions with !, &, |, ^ and parentheses become Tcl expressions over $state.
proc char::function_tokens {function} {
    set tokens {}
    set rest [string trim $function]
    while {$rest ne ""} {
        if {[regexp {^([A-Za-z][A-Za-z0-9_]*|[!&|^()01])\s*(.*)$} $rest -> token rest]} {
            lappend tokens $token
        } else {
            error "function '$function' has '[string index $rest 0]', which is no operator or pin"
        }
    }
    if {[llength $tokens] == 0} {
        error "function '$function' is empty"
    }
    return $tokens
}

proc char::function_pins {function} {
    set pins {}
    foreach token [function_tokens $function] {
        if {[regexp {^[A-Za-z]} $token] && $token ni $pins} {
            lappend pins $token
        }
    }
    return $pins
}

proc char::function_expr {function} {
    set text ""
    foreach token [function_tokens $function] {
        switch -- $token {
            & { append text " && " }
            | { append text " || " }
            ^ { append text " ^ " }
            ! - ( - ) - 0 - 1 { append text $token }
            default { append text "\[dict get \$state $token\]" }
        }
    }
    return $text
}

proc char::evaluate {function state} {
    set code [function_expr $function]
    if {[catch {expr $code} value]} {
        error "function '$function' can't be evaluated: $value"
    }
    expr {$value ? 1 : 0}
}

# INPUT STATES
# Every assignment of the given pins, the first pin as the most significant bit.
proc char::states {pins} {
    set count [llength $pins]
    set result {}
    for {set n 0} {$n < (1 << $count)} {incr n} {
        set state {}
        for {set i 0} {$i < $count} {incr i} {
            dict set state [lindex $pins $i] [expr {($n >> ($count - 1 - $i)) & 1}]
        }
        lappend result $state
    }
    return $result
}

proc char::when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    join $terms &
}

# ARCS
# Every side state in which input moves the function, as {SIDE SENSE}, with the sense
# positive where the output follows the input.
proc char::side_states {function inputs input} {
    set others [lsearch -all -inline -exact -not $inputs $input]
    set sides {}
    foreach side [states $others] {
        set low [evaluate $function [dict replace $side $input 0]]
        set high [evaluate $function [dict replace $side $input 1]]
        if {$low != $high} {
            lappend sides [list $side [expr {$high ? "positive" : "negative"}]]
        }
    }
    return $sides
}

# For each output and input, the side states where the input moves the output
proc char::arcs {record} {
    set arcs {}
    set inputs [dict get $record inputs]
    foreach output [dict get $record outputs] {
        set function [dict get $record functions $output]
        foreach input $inputs {
            set sides [side_states $function $inputs $input]
            if {[llength $sides] > 0} {
                lappend arcs [list $input $output $sides]
            }
        }
    }
    return $arcs
}

# The side states of an arc split by sense, positive first, one Liberty timing group each
proc char::sense_groups {sides} {
    set groups {}
    foreach sense {positive negative} {
        set states {}
        foreach entry $sides {
            lassign $entry side side_sense
            if {$side_sense ni {positive negative}} {
                error "char: side state '$side' has sense '$side_sense'"
            }
            if {$side_sense eq $sense} {
                lappend states $side
            }
        }
        if {[llength $states] > 0} {
            lappend groups [list ${sense}_unate $states]
        }
    }
    return $groups
}
