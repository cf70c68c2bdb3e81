proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# Magic only prints a message for an unknown layer, so cell scripts run with checked commands.
# Magic finds a command by the name it is called with, so the real ones are called from the
# global namespace and not as ::paint.
namespace eval draw {
    proc known {layer} {
        if {[uplevel #0 [list tech layers $layer]] eq ""} {
            error "unknown layer '$layer'"
        }
    }
    proc paint {layer} {
        known $layer
        uplevel #0 [list paint $layer]
    }
    proc erase {layer} {
        known $layer
        uplevel #0 [list erase $layer]
    }
    proc label {text position layer} {
        known $layer
        uplevel #0 [list label $text $position $layer]
    }
}

proc build_cell {} {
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
    if {[catch {namespace eval draw [list source $script]} message]} {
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
