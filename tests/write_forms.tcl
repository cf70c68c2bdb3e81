proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc write_forms {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path $root
    package require fashrink
    set out [need FR_OUT]
    set result [fashrink::run [file normalize [need FR_SOURCE]] [need FR_CELL] \
        [dict create -template fr238 -from fr272 -templates [file join $root templates]]]

    file mkdir $out
    foreach form {script tiles} {
        if {![dict exists $result $form]} {
            error "fashrink::run gave no $form"
        }
        set file [open [file join $out $form.tcl] w]
        puts -nonewline $file [dict get $result $form]
        close $file
    }
}

if {[catch write_forms message]} {
    puts stderr "write_forms: $message"
    exit 1
}
puts "magic_batch: done"
exit 0
