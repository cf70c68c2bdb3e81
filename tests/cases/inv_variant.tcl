# inv_1 with some of its text replaced: $change holds pairs of old and new text, and each old
# text must occur in inv_1.
set file [open [file join [file dirname [info script]] .. .. cells inv_1 inv_1.tcl]]
set text [read $file]
close $file
foreach {old new} $change {
    if {[string first $old $text] < 0} {
        error "inv_1 has no '$old'"
    }
}
eval [string map $change $text]
