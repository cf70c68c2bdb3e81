# READING

proc thousandths {text} {
    if {![regexp {^([0-9]+)(?:\.([0-9]+))?$} $text -> whole fraction]} {
        error "not a number"
    }
    if {![regexp {^([0-9]{0,3})0*$} $fraction -> digits]} {
        error "finer than 0.001 um"
    }

    # leading zeros would make expr read the value as octal
    set value [string trimleft $whole[string range ${digits}000 0 2] 0]
    if {$value eq ""} {
        return 0
    }
    return $value
}

proc lines {path} {
    if {[catch {
        set file [open $path]
        try {
            read $file
        } finally {
            close $file
        }
    } text]} {
        error "$path: cannot be read: $text"
    }
    split $text \n
}

proc size {where lines} {
    set sizes [lsearch -all -inline -regexp $lines {^\s*SIZE\M}]
    if {[llength $sizes] == 0} {
        error "$where: no SIZE line"
    }
    if {[llength $sizes] > 1} {
        error "$where: [llength $sizes] SIZE lines, one expected"
    }
    set line [string trim [lindex $sizes 0]]
    if {![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width height]
            || [catch {list [thousandths $width] [thousandths $height]} size]} {
        error "$where: cannot parse \"$line\""
    }
    if {[lindex $size 0] == 0 || [lindex $size 1] == 0} {
        error "$where: zero width or height in \"$line\""
    }
    return $size
}

proc measure {path prefix} {
    set lines [lines $path]

    # the macro
    set macros [lsearch -all -inline -regexp $lines {^\s*MACRO\M}]
    if {[llength $macros] == 0} {
        error "$path: no MACRO"
    }
    if {[llength $macros] > 1} {
        error "$path: [llength $macros] MACROs, one expected"
    }
    if {![regexp {^\s*MACRO\s+(\S+)\s*$} [lindex $macros 0] -> name]} {
        error "$path: MACRO line without a name"
    }
    if {![string match ${prefix}__?* $name]} {
        error "$path: macro $name is not in library $prefix"
    }
    if {$name ne [file rootname [file tail $path]]} {
        error "$path: macro $name does not match the file name"
    }

    list [string range $name [string length ${prefix}__] end] {*}[size $path $lines]
}

proc library {folder prefix} {
    if {![file isdirectory $folder]} {
        error "$folder: no such folder"
    }
    set paths [lsort [glob -nocomplain -directory $folder *.lef]]
    if {[llength $paths] == 0} {
        error "$folder: no LEF files"
    }

    set cells {}
    set problems {}
    foreach path $paths {
        if {[catch {measure $path $prefix} result]} {
            lappend problems $result
        } else {
            lassign $result cell width height
            dict set cells $cell [list $width $height]
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
    return $cells
}

proc kit {path prefix cells} {
    set lines [lines $path]

    # the macros
    set blocks {}
    set counts {}
    set name ""
    foreach line $lines {
        if {[regexp {^\s*MACRO\M} $line]} {
            if {$name ne ""} {
                error "$path: macro $name has no END $name"
            }
            if {![regexp {^\s*MACRO\s+(\S+)\s*$} $line -> name]} {
                error "$path: MACRO line without a name"
            }
            dict set blocks $name {}
            dict incr counts $name
        } elseif {$name ne ""} {
            if {[regexp {^\s*END\s+(\S+)\s*$} $line -> end] && $end eq $name} {
                set name ""
            } else {
                dict lappend blocks $name $line
            }
        }
    }
    if {$name ne ""} {
        error "$path: macro $name has no END $name"
    }
    if {[dict size $counts] == 0} {
        error "$path: no MACRO"
    }
    set problems {}
    dict for {name count} $counts {
        if {$count > 1} {
            lappend problems "$path: $count macros named $name, one expected"
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }

    # The SIZE is read only from the macros of our own cells. The kit holds hundreds of
    # others, and one in a form that this reader does not know must not stop a report that
    # never shows it.
    set sizes {}
    foreach cell [lsort -unique $cells] {
        set name ${prefix}__$cell
        if {![dict exists $blocks $name]} {
            continue
        }
        if {[catch {size "$path, macro $name" [dict get $blocks $name]} result]} {
            lappend problems $result
        } else {
            dict set sizes $cell $result
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
    return $sizes
}

# WRITING

proc microns {thousandths} {
    regsub {0$} [format %d.%03d [expr {$thousandths / 1000}] [expr {$thousandths % 1000}]] {}
}

# Both figures round half up in integer arithmetic, so a ratio of 1.3125 prints as 1.313.
proc area {width height} {
    set units [expr {($width * $height + 50) / 100}]
    format %d.%04d [expr {$units / 10000}] [expr {$units % 10000}]
}

proc ratio {dense tall} {
    set units [expr {(2000 * $dense + $tall) / (2 * $tall)}]
    format %d.%03d [expr {$units / 1000}] [expr {$units % 1000}]
}

proc reason {tall dense} {
    lassign $tall tall_width tall_height
    lassign $dense dense_width dense_height
    if {$dense_width > $tall_width} {
        return "its dense width is [microns $dense_width] um, wider than the tall [microns $tall_width] um"
    }
    if {$dense_width >= $tall_width && $dense_height >= $tall_height} {
        return "the dense cell is no smaller"
    }
    return "its dense height is [microns $dense_height] um, taller than the tall [microns $tall_height] um"
}

proc report {tall_folder dense_folder kit_name tall dense kit} {
    set lines {}
    lappend lines "<!-- Generated by scripts/area.tcl from $tall_folder, $dense_folder and $kit_name; do not edit, run make area. -->" \
        "" \
        "# Cell area" \
        "" \
        "The areas are taken from the SIZE line of each committed LEF view, which gives width by height in um, and the kit area of a cell from that of the macro sky130_fd_sc_hd__NAME in the kit's LEF." \
        "They are written by `make area`, which runs `tclsh scripts/area.tcl lef/fr272 lef/fr238 \$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef build/doc/area.md` and copies the result here." \
        "" \
        "| Cell | Tall area (um2) | Dense area (um2) | Dense / tall | Kit area (um2) | Dense / kit |" \
        "| --- | ---: | ---: | ---: | ---: | ---: |"

    # the table
    set cells [lsort -dictionary -unique [concat [dict keys $tall] [dict keys $dense]]]
    set shared 0
    set larger {}
    foreach cell $cells {
        set row [list $cell "not built" "not built" "" "no kit cell" ""]
        if {[dict exists $tall $cell]} {
            lset row 1 [area {*}[dict get $tall $cell]]
        }
        if {[dict exists $dense $cell]} {
            lset row 2 [area {*}[dict get $dense $cell]]
        }
        if {[dict exists $tall $cell] && [dict exists $dense $cell]} {
            incr shared
            set tall_units [tcl::mathop::* {*}[dict get $tall $cell]]
            set dense_units [tcl::mathop::* {*}[dict get $dense $cell]]
            lset row 3 [ratio $dense_units $tall_units]
            if {$dense_units >= $tall_units} {
                lappend larger "- $cell: [reason [dict get $tall $cell] [dict get $dense $cell]]."
            }
        }
        if {[dict exists $kit $cell]} {
            lset row 4 [area {*}[dict get $kit $cell]]
        }
        if {[dict exists $dense $cell] && [dict exists $kit $cell]} {
            set dense_units [tcl::mathop::* {*}[dict get $dense $cell]]
            set kit_units [tcl::mathop::* {*}[dict get $kit $cell]]
            lset row 5 [ratio $dense_units $kit_units]
        }
        lappend lines "| [join $row { | }] |"
    }

    # the cells that do not shrink
    lappend lines "" "## Cells that do not shrink" ""
    if {[llength $larger] > 0} {
        lappend lines {*}$larger
    } elseif {$shared == 0} {
        lappend lines "No cell is built in both libraries."
    } else {
        lappend lines "Every cell built in both libraries is smaller in the dense row."
    }

    join $lines \n
}

proc main {tall_folder dense_folder kit_path output} {
    set libraries {}
    set problems {}
    foreach {folder prefix} [list $tall_folder fr272 $dense_folder fr238] {
        if {[catch {library $folder $prefix} result]} {
            lappend problems $result
        } else {
            lappend libraries $result
        }
    }
    set cells [concat {*}[lmap cells $libraries {dict keys $cells}]]
    if {[catch {kit $kit_path sky130_fd_sc_hd $cells} kit]} {
        lappend problems $kit
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }

    # The kit's LEF is named under $PDK_ROOT so that the committed report reads the same on
    # every machine. PDK_ROOT falls back to /opt/pdk as in the Makefile, and the paths are
    # compared as written, not normalised, because a PDK folder is often a symbolic link.
    set kit_name $kit_path
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    }
    set root [file split $pdk]
    set parts [file split $kit_path]
    if {[llength $parts] > [llength $root] && [lrange $parts 0 [llength $root]-1] eq $root} {
        set kit_name [file join \$PDK_ROOT {*}[lrange $parts [llength $root] end]]
    }
    set text [report $tall_folder $dense_folder $kit_name {*}$libraries $kit]

    set temporary $output.tmp
    try {
        set file [open $temporary w]
        puts $file $text
        close $file
        file rename -force $temporary $output
    } on error {message options} {
        catch {close $file}
        file delete $temporary
        return -options $options $message
    }
}

# MAIN

if {$argc != 4} {
    puts stderr "usage: tclsh scripts/area.tcl TALL_LEF_DIR DENSE_LEF_DIR KIT_LEF OUTPUT"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    foreach line [split $message \n] {
        puts stderr "area: $line"
    }
    exit 1
}
