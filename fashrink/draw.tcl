# Magic only prints a message for an unknown layer, so cell scripts run with checked commands.
# Magic finds a command by the name it is called with, so the real ones are called from the
# global namespace and not as ::paint. Properties are recorded as they are set, because Magic
# does not give mask hints back.
namespace eval fashrink::draw {
    variable properties {}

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
    proc property {name args} {
        variable properties
        if {[llength $args] != 1} {
            error "property $name needs one value"
        }
        dict set properties $name [lindex $args 0]
        uplevel #0 [list property $name [lindex $args 0]]
    }
}
