proc scratch {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    return $path
}

# FILES
proc write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The message of a script that must fail, with $work and $root left off its paths.  A test
# file may define its own failure after sourcing this one.
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    string map [list $::work/ "" $::root/ ""] $message
}

proc run {args} {
    close [file tempfile errors]
    set status 0
    if {[catch {exec {*}$args 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete $errors
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set file [open $errors]
    set text [read $file]
    close $file
    file delete $errors
    return [list $status $text]
}

# LISTED MISSES
# A listed miss runs as a test, but its failure is printed and counted apart, so that the
# suite goes on. Each one has a row miss:NAME in signoff/pending, and one that passes must
# come off the list.
proc listed_miss {name description args} {
    set failed $::tcltest::numTests(Failed)
    set skipped $::tcltest::numTests(Skipped)
    set current $::tcltest::currentFailure
    uplevel 1 [list tcltest::test $name $description {*}$args]
    if {$::tcltest::numTests(Skipped) > $skipped} {
        return
    }
    if {$::tcltest::numTests(Failed) > $failed} {
        incr ::tcltest::numTests(Failed) -1
        set ::tcltest::currentFailure $current
        lappend ::listed_misses $name
    } else {
        lappend ::listed_passes $name
    }
}

# RETARGET CASES
# a Tcl script run with FR_* settings in place of the caller's own
proc with_env {settings script} {
    set saved [array get ::env FR_*]
    array unset ::env FR_*
    array set ::env $settings
    try {
        uplevel 1 $script
    } finally {
        array unset ::env FR_*
        array set ::env $saved
    }
}

# a source at path that sets each setting and then runs a case script
proc case_source {path case settings} {
    set text ""
    foreach {setting value} $settings {
        append text [list set $setting $value] \n
    }
    append text [list source $case] \n
    write_file $path $text
    return $path
}

# the boxes of a cell script painted with one type, in the order written
proc boxes {script type} {
    set found {}
    foreach {- x1 y1 x2 y2 painted} [regexp -all -inline -line {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)\npaint (\S+)$} $script] {
        if {$painted eq $type} {
            lappend found [list $x1 $y1 $x2 $y2]
        }
    }
    return $found
}

proc label_at {script text} {
    if {![regexp -line "^box (-?\\d+) (-?\\d+) \\S+ \\S+\\nlabel $text " $script -> x y]} {
        return {}
    }
    list $x $y
}
