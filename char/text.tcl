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
