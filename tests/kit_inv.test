package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]
source [file join $root char characterise.tcl]

if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set cell sky130_fd_sc_hd__inv_1
set liberty $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist $root/build/extracted/$cell.spice
set point 2
# a swap moves an edge here by at least 27% and a factor of 2 by at least 50%, so 15% catches both
set bound 0.15
set simulations [scratch]

# KIT LIBERTY
proc closing {text open} {
    set depth 0
    set start $open
    while {[regexp -indices -start $start {[{}]} $text found]} {
        set at [lindex $found 0]
        if {[string index $text $at] eq "\{"} {
            incr depth
        } elseif {[incr depth -1] == 0} {
            return $at
        }
        set start [expr {$at + 1}]
    }
    error "no closing brace for the group at $open"
}

proc kit_cell {} {
    if {[info exists ::kit_text]} {
        return $::kit_text
    }
    set file [open $::liberty]
    set text [read $file]
    close $file
    set head "cell (\"$::cell\")"
    set start [string first $head $text]
    if {$start < 0} {
        error "$::liberty holds no cell $::cell"
    }
    set end [closing $text [string first "\{" $text $start]]
    if {[string first $head $text $end] >= 0} {
        error "$::liberty holds $::cell twice"
    }
    set ::kit_text [string range $text $start $end]
}

proc numbers {text} {
    lmap field [split $text ,] {
        set field [string trim $field]
        if {![string is double -strict $field]} {
            error "'$field' in the kit's $::cell is not a number"
        }
        set field
    }
}

proc kit_table {name} {
    set text [kit_cell]
    set pattern [string map [list NAME $name] {\mNAME \("[^"]*"\) \{}]
    set groups [regexp -all -indices -inline $pattern $text]
    if {[llength $groups] != 1} {
        error "the kit's $::cell has [llength $groups] $name tables, expected one"
    }
    set open [lindex $groups 0 1]
    set body [string range $text $open [closing $text $open]]
    foreach key {index_1 index_2} {
        if {![regexp "$key\\(\"(\[^\"\]*)\"\\)" $body -> list]} {
            error "the kit's $name of $::cell has no $key"
        }
        dict set table $key [numbers $list]
    }
    if {![regexp {values\(([^)]*)\)} $body -> rows]} {
        error "the kit's $name of $::cell has no values"
    }
    set values [lmap {- row} [regexp -all -inline {"([^"]*)"} $rows] {numbers $row}]
    if {[llength $values] != [llength [dict get $table index_1]]} {
        error "the kit's $name of $::cell has [llength $values] rows"
    }
    foreach row $values {
        if {[llength $row] != [llength [dict get $table index_2]]} {
            error "the kit's $name of $::cell has a row of [llength $row] values"
        }
    }
    dict set table values $values
}

# in seconds, at the point the characteriser ran
proc kit_value {name} {
    set table [kit_table $name]
    set slew [expr {[lindex [dict get $table index_1] $::point] * 1e-9}]
    set load [expr {[lindex [dict get $table index_2] $::point] * 1e-12}]
    if {abs($slew / $::slew - 1.0) > 1e-6 || abs($load / [lindex $::loads $::point] - 1.0) > 1e-6} {
        error "the kit's $name of $::cell is not tabled at the characterised point"
    }
    expr {[lindex [dict get $table values] $::point $::point] * 1e-9}
}

# OUR FIGURES
proc our_value {name} {
    set arc [lindex [dict get $::figures arcs] 0]
    lindex [dict get $arc tables $name] 0 $::point
}

proc compare {name} {
    set ours [our_value $name]
    set kit [kit_value $name]
    format "%.3f (ours %.2f ps, kit %.2f ps)" [expr {$ours / $kit}] [expr {$ours * 1e12}] \
        [expr {$kit * 1e12}]
}

proc within {bound result} {
    set ratio [lindex $result 0]
    expr {[string is double -strict $ratio] && abs($ratio - 1.0) <= $bound}
}
customMatch within within

proc nearest {names} {
    lmap name $names {
        set best ""
        foreach other $names {
            set distance [expr {abs(log([our_value $name] / [kit_value $other]))}]
            if {$best eq "" || $distance < $least} {
                set best $other
                set least $distance
            }
        }
        set best
    }
}

# EXTRACTION
proc transistors {} {
    set file [open $::netlist]
    set lines [split [read $file] \n]
    close $file
    set found {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]]} {
            lappend found [concat [lrange $fields 1 5] [lsearch -all -inline -regexp $fields {^[wl]=}]]
        }
    }
    lsort $found
}

test kit-inv-extract {signoff extracts the kit's inv_1 with its ports and two transistors} -setup {
    set here [pwd]
    file delete $netlist
    cd $root
} -body {
    lassign [run signoff extract signoff/fr272.toml $cell] status errors
    list $status $errors [char::subckt_ports $netlist $cell] [transistors]
} -cleanup {
    cd $here
} -result {0 {} {A VGND VNB VPB VPWR Y} {{Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15}}}

# CHARACTERISATION
# The loads are the kit's first three, so its point is our last column, which is also the
# load that the first delay estimate runs at.
test kit-inv-characterise {the characteriser runs the kit's inv_1 at the kit's slew and loads} -body {
    set table [kit_table cell_rise]
    set slew [expr {[lindex [dict get $table index_1] $point] * 1e-9}]
    set loads [lmap load [lrange [dict get $table index_2] 0 $point] {expr {$load * 1e-12}}]
    set figures [char::characterise cell $cell corner tt_025C_1v80 \
        record $root/tests/cases/kit_inv_1.char.tcl netlist $netlist folder $simulations \
        slews [list $slew] loads $loads]
    set arcs [dict get $figures arcs]
    set arc [lindex $arcs 0]
    list [llength $arcs] [dict get $arc input] [dict get $arc output] [dict get $arc sense] \
        [format %.4f [expr {[lindex [dict get $arc slews] 0] / $slew}]]
} -result {1 A Y negative_unate 1.0000}

# DELAYS
listed_miss kit-inv-cell-rise {the rise delay is within the bound of the kit's cell_rise} -body {
    compare cell_rise
} -match within -result $bound

test kit-inv-cell-fall {the fall delay is within the bound of the kit's cell_fall} -body {
    compare cell_fall
} -match within -result $bound

test kit-inv-delay-edges {each delay lies nearest the kit's delay of the same edge} -body {
    nearest {cell_rise cell_fall}
} -result {cell_rise cell_fall}

# TRANSITIONS
listed_miss kit-inv-rise-transition {the rising output slew is within the bound of the kit's} -body {
    compare rise_transition
} -match within -result $bound

test kit-inv-fall-transition {the falling output slew is within the bound of the kit's} -body {
    compare fall_transition
} -match within -result $bound

test kit-inv-transition-edges {each output slew lies nearest the kit's slew of the same edge} -body {
    nearest {rise_transition fall_transition}
} -result {rise_transition fall_transition}

file delete -force $simulations
cleanupTests
