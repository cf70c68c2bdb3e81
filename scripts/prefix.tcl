proc prefix {library cell input output} {
    set file [open $input]
    set text [read $file]
    close $file

    set full ${library}__$cell
    set pattern "(?mi)^(\[.\]subckt|\[.\]ends|module)(\[ \t\]+)$cell\\M"
    set count [regsub -all $pattern $text "\\1\\2$full" text]
    if {$count == 0} {
        error "$input: no .subckt or module named $cell"
    }

    set temporary $output.tmp
    set file [open $temporary w]
    puts -nonewline $file $text
    close $file
    file rename -force $temporary $output
}

if {$argc != 4} {
    puts stderr "usage: tclsh scripts/prefix.tcl LIBRARY CELL INPUT OUTPUT"
    exit 2
}
if {[catch {prefix {*}$argv} message]} {
    puts stderr "prefix: $message"
    exit 1
}
