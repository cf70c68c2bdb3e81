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
    set current $::tcltest::currentFailure
    uplevel 1 [list tcltest::test $name $description {*}$args]
    if {$::tcltest::numTests(Failed) > $failed} {
        incr ::tcltest::numTests(Failed) -1
        set ::tcltest::currentFailure $current
        lappend ::listed_misses $name
    } else {
        lappend ::listed_passes $name
    }
}
