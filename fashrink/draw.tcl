# Magic only prints a message for an unknown layer, so cell scripts run with checked commands.
# Magic finds a command by the name it is called with, so the real ones are called from the
# global namespace and not as ::paint. Properties are recorded as they are set, because Magic
# does not give mask hints back. Paints, erases and labels are recorded with the line of the
# main script that drew them, so that the dense script can keep the source's shape.
namespace eval fashrink::draw {
    variable properties {}
    variable commands {}
    variable script ""

    proc known {layer} {
        if {[uplevel #0 [list tech layers $layer]] eq ""} {
            error "unknown layer '$layer'"
        }
    }
    proc line {} {
        variable script
        for {set level [info frame]} {$level > 0} {incr level -1} {
            set frame [info frame $level]
            if {[dict get $frame type] eq "source" && [dict exists $frame file]
                    && [file normalize [dict get $frame file]] eq $script} {
                return [dict get $frame line]
            }
        }
        return 0
    }
    proc record {kind layer args} {
        variable commands
        lappend commands [dict create kind $kind layer $layer box [uplevel #0 {box values}] \
            line [line] {*}$args]
    }
    proc paint {layer} {
        known $layer
        record paint $layer
        uplevel #0 [list paint $layer]
    }
    proc erase {layer} {
        known $layer
        record erase $layer
        uplevel #0 [list erase $layer]
    }
    proc label {text position layer} {
        known $layer
        record label $layer text $text
        uplevel #0 [list label $text $position $layer]
    }
    # Magic prints a message and goes on when the box holds no label or more than one
    proc port {args} {
        set result [uplevel #0 [list port {*}$args]]
        if {[lindex $args 0] eq "make"} {
            set made [uplevel #0 {port index}]
            if {$made eq "" || ([llength $args] > 1 && $made ne [lindex $args 1])} {
                error "port make [lrange $args 1 end] made no port; the box must hold exactly one label"
            }
        }
        return $result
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
