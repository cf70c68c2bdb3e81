# usage: tclsh char/run.tcl CELL CORNER RECORD NETLIST FOLDER
source [file join [file dirname [file normalize [info script]]] characterise.tcl]

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh char/run.tcl CELL CORNER RECORD NETLIST FOLDER"
    exit 2
}
lassign $argv cell corner record netlist folder
set start [::tcl::clock::milliseconds]
try {
    set result [char::characterise cell $cell corner $corner record $record netlist $netlist \
        folder $folder]
} on error message {
    puts stderr $message
    exit 1
}
char::write_text [file join $folder result.tcl] $result\n
puts "char: $cell at $corner in [format %.1f [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]] s"
