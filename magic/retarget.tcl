proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc retarget {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path $root
    package require fashrink
    fashrink::retarget [need FR_SOURCE] -template [need FR_TEMPLATE_NAME] -out [need FR_DENSE] \
        -cell [need FR_CELL] -templates [file join $root templates]
}

if {[catch retarget message]} {
    puts stderr $message
    exit 1
}
puts "magic_batch: done"
exit 0
