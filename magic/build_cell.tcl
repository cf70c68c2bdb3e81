proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc build_cell {} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] fashrink draw.tcl]
    set template_file [need FR_TEMPLATE]
    set script [need FR_SCRIPT]
    set cell [need FR_CELL]
    set out [file normalize [need FR_OUT]]
    foreach file [list $template_file $script] {
        if {![file readable $file]} {
            error "$cell: cannot read $file"
        }
    }
    source $template_file

    # DRAW
    # scnmos and scpmos are locked types, which paint would drop without a word
    tech unlock *
    load $cell -silent
    units internal
    snap internal
    if {[catch {namespace eval fashrink::draw [list source $script]} message]} {
        error "$cell: $script: $message"
    }
    if {[catch {property FIXED_BBOX} bbox] || [llength $bbox] != 4} {
        error "$cell: $script sets no FIXED_BBOX"
    }
    property LEFsite [dict get $template site]
    property LEFsymmetry "X Y"
    select top cell
    box values {*}$bbox

    # WRITE
    foreach folder {mag gds lef} {
        file mkdir [file join $out $folder]
    }
    # save names the cell after its path, so write from inside the folder
    cd [file join $out mag]
    save $cell
    # Magic drops the extension when a folder in the path holds a dot
    gds write [file join $out gds $cell.gds]
    lef write [file join $out lef $cell.lef]
}

if {[catch build_cell message]} {
    puts stderr "build_cell: $message"
    exit 1
}
puts "magic_batch: done"
exit 0
