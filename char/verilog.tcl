namespace eval ::char::verilog {
    variable path ""
    variable tokens {}
    variable position 0
}
source [file join [file dirname [file normalize [info script]]] text.tcl]

# LIBERTY TOKENS
# each token is {kind text line}, kind being word, string or mark
proc char::verilog::tokenise {path text} {
    set tokens {}
    set line 1
    set start 0
    set length [string length $text]
    while {$start < $length} {
        if {[regexp -start $start {\A(?:[ \t\r\n]|\\[ \t\r]*\n)+} $text gap]} {
            incr line [regexp -all \n $gap]
            incr start [string length $gap]
            continue
        }

        if {[string range $text $start $start+1] eq "/*"} {
            set end [string first */ $text $start+2]
            if {$end < 0} {
                error "$path:$line: comment never closed"
            }
            incr line [regexp -all \n [string range $text $start $end]]
            set start [expr {$end + 2}]
            continue
        }

        if {[regexp -start $start {\A"([^"\\\n]*)"} $text token value]} {
            lappend tokens [list string $value $line]
        } elseif {[regexp -start $start {\A[-+.!A-Za-z0-9_]+} $text token]} {
            lappend tokens [list word $token $line]
        } elseif {[regexp -start $start {\A[(){}:;,]} $text token]} {
            lappend tokens [list mark $token $line]
        } elseif {[string index $text $start] eq "\""} {
            error "$path:$line: string never closed on its line"
        } else {
            error "$path:$line: unexpected character '[string index $text $start]'"
        }
        incr start [string length $token]
    }
    return $tokens
}

# LIBERTY PARSER
# a statement is {attribute NAME VALUE {}}, {complex NAME ARGUMENTS {}} or {group NAME ARGUMENTS BODY}
proc char::verilog::peek {} {
    variable path
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        error "$path: file ends inside a group"
    }
    lindex $tokens $position
}

proc char::verilog::take {what} {
    variable path
    variable position
    lassign [peek] kind text line
    incr position
    switch -- $what {
        word {
            set fits [expr {$kind eq "word"}]
        }
        value {
            set fits [expr {$kind in {word string}}]
        }
        default {
            set fits [expr {$kind eq "mark" && $text eq $what}]
        }
    }
    if {!$fits} {
        error "$path:$line: expected $what, found '$text'"
    }
    return $text
}

proc char::verilog::next_is {mark} {
    lassign [peek] kind text
    expr {$kind eq "mark" && $text eq $mark}
}

proc char::verilog::statement {} {
    set name [take word]
    if {[next_is :]} {
        take :
        set value [take value]
        take \;
        return [list attribute $name $value {}]
    }

    take (
    set arguments {}
    if {![next_is )]} {
        lappend arguments [take value]
        while {[next_is ,]} {
            take ,
            lappend arguments [take value]
        }
    }
    take )
    if {[next_is \;]} {
        take \;
        return [list complex $name $arguments {}]
    }

    take \{
    set body {}
    while {![next_is \}]} {
        lappend body [statement]
    }
    take \}
    return [list group $name $arguments $body]
}

proc char::verilog::library {file_path} {
    variable path $file_path
    variable tokens
    variable position 0
    set tokens [tokenise $path [char::read_text $path Liberty]]

    if {[llength $tokens] == 0} {
        error "$path: no library group"
    }
    set root [statement]
    lassign $root kind name
    if {$kind ne "group" || $name ne "library"} {
        error "$path: no library group"
    }
    if {$position < [llength $tokens]} {
        error "$path:[lindex $tokens $position 2]: text after the library group"
    }

    set unit [single $root attribute time_unit "library"]
    if {$unit ne "1ns"} {
        error "$path: time_unit is $unit, not 1ns"
    }
    return $root
}

# STATEMENT LOOKUP
proc char::verilog::members {group kind name} {
    lmap statement [lindex $group 3] {
        if {[lindex $statement 0] ne $kind || [lindex $statement 1] ne $name} {
            continue
        }
        set statement
    }
}

# the value of an attribute, the arguments of a complex attribute or the whole group
proc char::verilog::single {group kind name where} {
    variable path
    set found [members $group $kind $name]
    if {[llength $found] == 0} {
        error "$path: $where has no $name"
    }
    if {[llength $found] > 1} {
        error "$path: $where has more than one $name"
    }
    set statement [lindex $found 0]
    if {$kind eq "group"} {
        return $statement
    }
    lindex $statement 2
}

proc char::verilog::numbers {text where} {
    variable path
    lmap item [split $text ,] {
        set item [string trim $item]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $item]} {
            error "$path: $where holds the non-numeric value '$item'"
        }
        set item
    }
}

# LIBERTY ARCS
# the index_1, index_2 and rows of values of one table of a timing group
proc char::verilog::grid {timing name where} {
    variable path
    set table [single $timing group $name $where]
    set where "$name of $where"
    set axes {}
    foreach index {index_1 index_2} {
        set arguments [single $table complex $index $where]
        if {[llength $arguments] != 1} {
            error "$path: $index of $where is not one quoted list"
        }
        lappend axes [numbers [lindex $arguments 0] "$index of $where"]
    }
    lassign $axes rows columns

    set values [lmap row [single $table complex values $where] {
        numbers $row "values of $where"
    }]
    if {[llength $values] != [llength $rows]} {
        error "$path: values of $where has [llength $values] rows for [llength $rows] index_1 entries"
    }
    foreach row $values {
        if {[llength $row] != [llength $columns]} {
            error "$path: values of $where has a row of [llength $row] for [llength $columns] index_2 entries"
        }
    }
    list $rows $columns $values
}

proc char::verilog::centre {timing name where} {
    variable path
    lassign [grid $timing $name $where] rows columns values

    # a 5 x 5 grid has one centre entry; an even axis has none
    if {[llength $rows] != 5 || [llength $columns] != 5} {
        error "$path: $name of $where is [llength $rows] x [llength $columns], not 5 x 5"
    }
    lindex $values 2 2
}

# the one group of a cell
proc char::verilog::cell {library cell} {
    variable path
    set found [lmap group [members $library group cell] {
        if {[lindex $group 2] ne [list $cell]} {
            continue
        }
        set group
    }]
    if {[llength $found] == 0} {
        error "$path: no cell $cell"
    }
    if {[llength $found] > 1} {
        error "$path: more than one cell $cell"
    }
    lindex $found 0
}

# dict of {INPUT OUTPUT} to {RISE FALL}, in the order of the Liberty file
proc char::verilog::arcs {library cell} {
    variable path
    set group [cell $library $cell]

    # refuse what could hold arcs that this reader would miss
    set arcs {}
    set seen {}
    foreach statement [lindex $group 3] {
        lassign $statement kind name arguments body
        if {$kind ne "group"} {
            continue
        }
        if {$name ni {pin pg_pin leakage_power}} {
            error "$path: cell $cell has a $name group, which is not read here"
        }
        if {$name ne "pin"} {
            continue
        }
        if {[llength $arguments] != 1} {
            error "$path: cell $cell has a pin group with [llength $arguments] names"
        }
        set pin [lindex $arguments 0]
        foreach inner $body {
            lassign $inner inner_kind inner_name
            if {$inner_kind eq "group" && $inner_name ni {timing internal_power}} {
                error "$path: pin $pin of $cell has a $inner_name group, which is not read here"
            }
        }

        foreach timing [members $statement group timing] {
            set input [single $timing attribute related_pin "a timing group of $cell pin $pin"]
            if {[regexp {\s} $input]} {
                error "$path: $cell pin $pin has a timing group related to several pins ($input)"
            }
            set where "$cell arc $input to $pin"
            foreach type [members $timing attribute timing_type] {
                if {[lindex $type 2] ne "combinational"} {
                    error "$path: $where is [lindex $type 2], not combinational"
                }
            }
            set senses [lmap sense [members $timing attribute timing_sense] {lindex $sense 2}]
            if {[llength $senses] != 1} {
                error "$path: $where has [llength $senses] timing_sense attributes, not one"
            }
            set pair [list [centre $timing cell_rise $where] [centre $timing cell_fall $where]]
            set key [list $input $pin]
            if {[dict exists $seen $key]} {
                if {[lindex $senses 0] in [dict get $seen $key]} {
                    error "$path: $where appears more than once as [lindex $senses 0]"
                }
                # a path delay holds the slower group of each edge
                set pair [lmap new $pair old [dict get $arcs $key] {
                    if {$new > $old} {
                        set new
                    } else {
                        set old
                    }
                }]
            }
            dict lappend seen $key [lindex $senses 0]
            dict set arcs $key $pair
        }
    }
    return $arcs
}

# VERILOG
proc char::verilog::delay {value where} {
    if {$value == 0} {
        return 0
    }
    if {$value < 0} {
        error "$where is negative ($value), which no path delay can be"
    }
    if {[regexp {^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        return $value
    }
    format %.10g $value
}

proc char::verilog::timed {source typical slow out} {
    foreach file_path [list $source $typical $slow] {
        if {![file isfile $file_path]} {
            error "no such file $file_path"
        }
    }

    # the model
    set cell [file rootname [file tail $source]]
    set text [char::read_text $source "Verilog model"]
    set names [regexp -all -inline -line {^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)} $text]
    if {[llength $names] != 2} {
        error "$source holds [expr {[llength $names] / 2}] modules, not one"
    }
    set module [lindex $names 1]
    if {$module ne $cell} {
        error "$source holds module $module, not $cell"
    }
    if {![regexp -line {^\s*`timescale\s+1\s*ns\s*/} $text]} {
        error "$source sets no `timescale 1ns, so its delays would not be in ns"
    }
    if {[regexp -line {^\s*specify\M} $text]} {
        error "$source already has a specify block"
    }

    set lines [split $text \n]
    if {[regexp {^\s*//} [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    set ends [lsearch -all -regexp $lines {^\s*endmodule\M}]
    if {[llength $ends] != 1} {
        error "$source has [llength $ends] endmodule lines, not one"
    }

    # both corners
    set typical_arcs [arcs [library $typical] $cell]
    set slow_arcs [arcs [library $slow] $cell]
    foreach {held other other_path} [list $typical_arcs $slow_arcs $slow $slow_arcs $typical_arcs $typical] {
        foreach key [dict keys $held] {
            if {![dict exists $other $key]} {
                error "$other_path has no arc from [lindex $key 0] to [lindex $key 1] of $cell"
            }
        }
    }

    # specify block
    if {[dict size $typical_arcs] > 0} {
        set paths [list "    specify"]
        dict for {key typical_pair} $typical_arcs {
            lassign $key input output
            set triples [lmap edge {rise fall} typical_value $typical_pair slow_value [dict get $slow_arcs $key] {
                set where "the centre of cell_$edge from $input to $output"
                set typical_value [delay $typical_value "$typical: $where"]
                set slow_value [delay $slow_value "$slow: $where"]
                string cat $typical_value : $typical_value : $slow_value
            }]
            lappend paths "        ($input => $output) = ([join $triples ", "]);"
        }
        lappend paths "    endspecify"
        set lines [linsert $lines [lindex $ends 0] {*}$paths]
    }

    set header "// Written by char/verilog.tcl from $source, $typical and $slow."
    char::write_text $out [join [linsert $lines 0 $header] \n]
}

# usage: tclsh char/verilog.tcl SOURCE.v TYPICAL.lib SLOW.lib OUT.v
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 4} {
        puts stderr "usage: tclsh char/verilog.tcl SOURCE.v TYPICAL.lib SLOW.lib OUT.v"
        exit 2
    }
    if {[catch {char::verilog::timed {*}$argv} message]} {
        puts stderr "verilog: [string map {\n " "} $message]"
        exit 1
    }
}
