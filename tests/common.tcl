proc scratch {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    return $path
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
