# Refuses a release while the list of open items holds any row.
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/release_gate.tcl PENDING"
    exit 2
}
set path [lindex $argv 0]
if {[catch {open $path} handle]} {
    puts stderr "release refused: cannot read $path"
    exit 1
}
set text [read $handle]
close $handle

# every line but blanks and comments is a row, keyed by its first word
set keys {}
foreach line [split $text \n] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {
        lappend keys [lindex [regexp -inline {^\S+} $line] 0]
    }
}
if {[llength $keys] > 0} {
    puts stderr "release refused: $path holds [llength $keys] open [expr {[llength $keys] == 1 ? "row" : "rows"}]:"
    foreach key $keys {
        puts stderr "  $key"
    }
    exit 1
}
puts "$path holds no open row"
