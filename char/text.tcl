namespace eval ::char {}

proc char::read_text {path what} {
    if {![file isfile $path]} {
        error "char: no $what $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# through a temporary file, so that a failed write leaves no output
proc char::write_text {path text} {
    set temporary $path.part
    set file ""
    try {
        set file [open $temporary w]
        puts -nonewline $file $text
        close $file
        file rename -force $temporary $path
    } on error message {
        catch {close $file}
        file delete $temporary
        error "char: can't write $path: $message"
    }
}
