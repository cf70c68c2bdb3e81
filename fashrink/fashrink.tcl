namespace eval fashrink {
    variable home [file dirname [file normalize [info script]]]
    variable version 1.0
}

source [file join $fashrink::home draw.tcl]
source [file join $fashrink::home rules.tcl]
source [file join $fashrink::home compact.tcl]
source [file join $fashrink::home pins.tcl]

proc fashrink::um {units} {
    format %.3f [expr {$units * 0.005}]
}

proc fashrink::template {name folder} {
    set file [file join $folder $name.tcl]
    if {![file readable $file]} {
        error "no template $name ($file)"
    }
    set template ""
    source $file
    if {![dict exists $template name] || [dict get $template name] ne $name} {
        error "$file does not define template $name"
    }
    return $template
}

# READ
# The source script runs into a scratch cell with the checked drawing commands of draw.tcl.
proc fashrink::read_source {script cell folder} {
    set fashrink::draw::properties {}
    set fashrink::draw::commands {}
    set fashrink::draw::script [file normalize $script]
    if {![file readable $script]} {
        error "cannot read $script"
    }
    if {[file size $script] == 0} {
        error "$script is empty"
    }
    set here [pwd]
    cd $folder
    try {
        tech unlock *
        load $cell -silent
        units internal
        snap internal
        if {[catch {namespace eval draw [list source $script]} message]} {
            error "$script: $message"
        }
        select top cell
        save $cell
    } finally {
        # a scratch cell left in memory would take the next source's paint and labels
        if {$cell in [cellname list allcells]} {
            cellname delete $cell
        }
        cd $here
    }
    set mag [parse_mag [file join $folder $cell.mag]]
    dict set mag properties $fashrink::draw::properties
    dict set mag commands $fashrink::draw::commands
    set handle [open $script]
    dict set mag text [read $handle]
    close $handle
    return $mag
}

proc fashrink::parse_mag {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set tiles {}
    set labels {}
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        switch -regexp -matchvar match -- $line {
            {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
                if {$section ni {checkpaint labels properties}} {
                    lassign $match - x1 y1 x2 y2
                    lappend tiles [list $section $x1 $y1 $x2 $y2]
                }
            }
            {^[rf]label (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) (\d+) (.*)$} {
                lassign $match - layer x1 y1 x2 y2 - text
                if {[regexp {^\S+ \S+ \S+ \S+ \S+ \S+ (.*)$} $text -> rest] && [string match flabel* $line]} {
                    set text $rest
                }
                lappend labels [dict create text $text layer $layer x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
                    port "" use "" class ""]
            }
            {^port (\d+) \S+ (\S+) (\S+)$} {
                lassign $match - number use class
                if {[llength $labels] == 0} {
                    error "$file: port line before any label"
                }
                set last [lindex $labels end]
                dict set last port $number
                dict set last use $use
                dict set last class $class
                lset labels end $last
            }
        }
    }
    dict create tiles $tiles labels $labels
}

# mask hints become tiles of their own types, so the compactor sees the implants
proc fashrink::hint_tiles {properties} {
    set tiles {}
    foreach {name type} {MASKHINTS_NSDM nsdm MASKHINTS_PSDM psdm MASKHINTS_HVTP hvtp MASKHINTS_STDCELL stdcell} {
        if {![dict exists $properties $name]} {
            continue
        }
        set values [dict get $properties $name]
        if {[llength $values] % 4 != 0} {
            error "$name holds [llength $values] numbers, not groups of four"
        }
        foreach {x1 y1 x2 y2} $values {
            lappend tiles [list $type $x1 $y1 $x2 $y2]
        }
    }
    return $tiles
}

# CHECK
proc fashrink::check {cell mag source} {
    set tiles [dict get $mag tiles]
    set labels [dict get $mag labels]
    set properties [dict get $mag properties]
    set height [dict get $source height]
    set site [dict get $source site_width]

    if {![dict exists $properties FIXED_BBOX]} {
        error "the script sets no FIXED_BBOX"
    }
    lassign [dict get $properties FIXED_BBOX] bx1 by1 bx2 by2
    if {$bx1 != 0 || $by1 != 0 || $by2 != $height} {
        error "FIXED_BBOX {[dict get $properties FIXED_BBOX]} is not 0 0 W $height of template [dict get $source name]"
    }
    set width $bx2
    if {$width <= 0 || $width % $site != 0} {
        error "width [um $width] um is not a multiple of the site width [um $site] um"
    }
    if {[llength $tiles] == 0} {
        error "the script draws nothing"
    }

    # RAILS
    set li [expr {[dict get $source li1_rail] / 2}]
    set m1 [expr {[dict get $source met1_rail] / 2}]
    foreach {name y} [list VGND 0 VPWR $height] {
        foreach {layers half} [list {metal1 viali} $m1 {locali viali} $li] {
            set area [covered $tiles $layers 0 [expr {$y - $half}] $width [expr {$y + $half}]]
            if {$area != $width * 2 * $half} {
                error "missing $name rail: [lindex $layers 0] does not cover 0 [um [expr {$y - $half}]] to [um $width] [um [expr {$y + $half}]] um"
            }
        }
    }

    # DEVICES
    set pfet_top [dict get $source pfet_gate_top]
    foreach gate [merge_columns $tiles] {
        lassign $gate type x1 y1 x2 y2
        set where "$type at [um $x1] [um $y1] um"
        set length [expr {$x2 - $x1}]
        if {$length != $::fashrink::rules::gate_length} {
            error "device $where has L = [um $length] um, and only L = [um $::fashrink::rules::gate_length] um with a vertical gate is retargeted"
        }
        set finger [expr {$y2 - $y1}]
        if {$finger < $::fashrink::rules::min_finger} {
            error "device $where has W = [um $finger] um, under the working minimum [um $::fashrink::rules::min_finger] um"
        }
        if {$type eq "scpmos" && $y2 > $pfet_top} {
            error "pfet gate $where reaches y = [um $y2] um, above the hvtp.4 limit [um $pfet_top] um of template [dict get $source name]"
        }
    }
    foreach tile $tiles {
        set type [lindex $tile 0]
        if {[regexp {mos|fet|var|diode|res} $type] && ![dict exists $::fashrink::rules::devices $type]} {
            error "device type $type at [um [lindex $tile 1]] [um [lindex $tile 2]] um is not nfet_01v8 or pfet_01v8 (scnmos or scpmos)"
        }
    }

    # HVTP
    set strip [dict get $source hvtp_strip]
    if {[llength $strip] == 2} {
        set hints [hint_tiles $properties]
        lassign $strip sy1 sy2
        if {[covered $hints hvtp 0 $sy1 $width $sy2] != $width * ($sy2 - $sy1)} {
            error "no hvtp strip from [um $sy1] to [um $sy2] um over the full width, which template [dict get $source name] needs"
        }
    }

    # PORTS
    set seen {}
    foreach label $labels {
        set text [dict get $label text]
        set layer [dict get $label layer]
        if {[dict get $label port] eq ""} {
            error "label $text is not a port"
        }
        if {[dict exists $seen $text]} {
            error "label $text is placed twice"
        }
        dict set seen $text 1
        switch -- [dict get $label use] {
            power - ground {
                continue
            }
        }
        # Magic names a label by the type under it, which may be a contact on the pin layer, and
        # moves a label with nothing of its layer under it to space when it saves the cell
        set pin [dict get $source pin_layer]
        set x [dict get $label x1]
        set y [dict get $label y1]
        if {$layer eq "space"} {
            error "port $text at [um $x] [um $y] um is not on $pin"
        }
        if {$layer ne $pin && !($pin eq "locali" && $layer in [fashrink::compact::mask_of li])} {
            error "port $text is on $layer, not on the pin layer $pin"
        }
        if {[covered $tiles [fashrink::compact::mask_of li] $x $y $x $y 1] == 0} {
            error "port $text at [um $x] [um $y] um is not on $pin"
        }
    }
    foreach name {VPWR VGND} {
        if {![dict exists $seen $name]} {
            error "no $name port"
        }
    }
    return $width
}

# area of a rectangle covered by tiles of some types (the tiles of one plane never overlap);
# with point set, a zero-size rectangle counts as covered where a tile contains it
proc fashrink::covered {tiles types x1 y1 x2 y2 {point 0}} {
    set area 0
    foreach tile $tiles {
        lassign $tile type tx1 ty1 tx2 ty2
        if {$type ni $types} {
            continue
        }
        if {$point} {
            if {$tx1 <= $x1 && $x1 <= $tx2 && $ty1 <= $y1 && $y1 <= $ty2} {
                return 1
            }
            continue
        }
        set w [expr {min($x2, $tx2) - max($x1, $tx1)}]
        set h [expr {min($y2, $ty2) - max($y1, $ty1)}]
        if {$w > 0 && $h > 0} {
            incr area [expr {$w * $h}]
        }
    }
    return $area
}

# gate tiles of one device stacked in a column are one finger
proc fashrink::merge_columns {tiles} {
    set gates {}
    foreach tile $tiles {
        if {[dict exists $::fashrink::rules::devices [lindex $tile 0]]} {
            lappend gates $tile
        }
    }
    set gates [lsort -integer -index 2 [lsort -integer -index 1 $gates]]
    set merged {}
    foreach gate $gates {
        lassign $gate type x1 y1 x2 y2
        set joined 0
        for {set i 0} {$i < [llength $merged]} {incr i} {
            lassign [lindex $merged $i] mtype mx1 my1 mx2 my2
            if {$mtype eq $type && $mx1 == $x1 && $mx2 == $x2 && $my2 == $y1} {
                lset merged $i [list $type $x1 $my1 $x2 $y2]
                set joined 1
                break
            }
        }
        if {!$joined} {
            lappend merged $gate
        }
    }
    return $merged
}

# the widest finger each device can have in the target row, from the template and the rule table
proc fashrink::finger_limits {target} {
    set rules [dict create]
    foreach group {spacing enclosure edge} {
        foreach rule [set ::fashrink::rules::$group] {
            dict set rules [lindex $rule 0] [lindex $rule 1]
        }
    }
    set height [dict get $target height]
    set nwell [dict get $target nwell_y]
    set end [expr {[dict get $rules poly.2/2] + [dict get $rules poly.8]}]
    set nfet [expr {$nwell - [dict get $rules diff/tap.9] - $end}]
    set pfet [expr {$height - $end - $nwell - [dict get $rules diff/tap.8]}]
    dict create scnmos $nfet scpmos $pfet
}

proc fashrink::fold_text {finger limit} {
    set folds {}
    for {set k 2} {$finger / $k >= $::fashrink::rules::min_finger} {incr k} {
        if {$finger % $k == 0 && $finger / $k <= $limit} {
            lappend folds $k
        }
    }
    if {[llength $folds] == 0} {
        return "no fold into fingers of [um $::fashrink::rules::min_finger] to [um $limit] um exists"
    }
    return "it needs a fold into [lindex $folds 0] fingers, and folding is not built yet"
}

# the widest device over its limit is named, because the fold would take it first
proc fashrink::check_fingers {tiles target} {
    set limits [finger_limits $target]
    set widest ""
    foreach gate [merge_columns $tiles] {
        lassign $gate type x1 y1 x2 y2
        set over [expr {$y2 - $y1 - [dict get $limits $type]}]
        if {$over > 0 && ($widest eq "" || $y2 - $y1 > [lindex $widest 0])} {
            set widest [list [expr {$y2 - $y1}] $gate]
        }
    }
    if {$widest ne ""} {
        lassign $widest finger gate
        lassign $gate type x1 y1
        set limit [dict get $limits $type]
        error "device $type at [um $x1] [um $y1] um has W = [um $finger] um, over the widest [dict get $target name] finger [um $limit] um, and [fold_text $finger $limit]"
    }
}

# RETARGET
proc fashrink::retarget {source args} {
    variable home
    set options [dict create -template fr238 -from fr272 -out "" -cell "" \
        -templates [file join [file dirname $home] templates] -report ""]
    if {[llength $args] % 2 != 0} {
        error "usage: fashrink::retarget SOURCE -out FILE ?-template NAME? ?-from NAME? ?-cell NAME? ?-templates DIR? ?-report FILE?"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "unknown option $name"
        }
        dict set options $name $value
    }
    set out [dict get $options -out]
    if {$out eq ""} {
        error "fashrink::retarget needs -out FILE"
    }
    set cell [dict get $options -cell]
    if {$cell eq ""} {
        set cell [file rootname [file tail $source]]
    }
    set report [dict get $options -report]
    if {$report eq ""} {
        set report [file rootname $out].report
    }
    set start [::tcl::clock::milliseconds]
    if {[catch {run $source $cell $options} result]} {
        error "fashrink: $cell: $result"
    }
    # the report goes in place first, so a run that stops between the two leaves no script
    try {
        foreach {path key} [list $out script $report report] {
            file mkdir [file dirname [file normalize $path]]
            set handle [open $path.tmp w]
            puts -nonewline $handle [dict get $result $key]
            close $handle
        }
        file rename -force $report.tmp $report
        file rename -force $out.tmp $out
    } on error {message failure} {
        file delete $out.tmp $report.tmp
        return -options $failure $message
    }
    set time [expr {[::tcl::clock::milliseconds] - $start}]
    puts "fashrink: $cell retargeted to [dict get $options -template] in $time ms"
    return $out
}

proc fashrink::run {source cell options} {
    set folder [dict get $options -templates]
    set from [template [dict get $options -from] $folder]
    set to [template [dict get $options -template] $folder]
    foreach key {pin_x pin_rows} {
        if {![dict exists $to $key]} {
            error "template [dict get $to name] has no pin grid ($key), so no cell can be retargeted to it"
        }
    }

    close [file tempfile scratch]
    file delete $scratch
    file mkdir $scratch
    try {
        set mag [read_source [file normalize $source] fashrink_source $scratch]
    } finally {
        file delete -force $scratch
    }
    set width [check $cell $mag $from]
    check_fingers [dict get $mag tiles] $to

    # COMPACT
    set tiles [dict get $mag tiles]
    set hints {}
    foreach tile [hint_tiles [dict get $mag properties]] {
        if {[lindex $tile 0] ne "hvtp"} {
            lappend hints $tile
        }
    }
    set labels {}
    foreach label [dict get $mag labels] {
        dict set label source [list [dict get $label x1] [dict get $label y1]]
        lappend labels $label
    }
    set commands [dict get $mag commands]
    set neighbours [neighbours $from $width]
    if {[catch {fashrink::compact::solve $from $to [concat $tiles $hints $neighbours] $labels $commands} solved]} {
        if {[lindex $solved 0] eq "overflow"} {
            set chain [lindex $solved 1]
            lassign [fashrink::compact::chain_text $chain] total text
            set message "does not fit the [dict get $to name] row, [um $total] um over along this chain:\n$text"
            set advice [device_advice $chain $total [dict get $to name]]
            if {$advice ne ""} {
                append message \n$advice
            }
            error $message
        }
        error $solved
    }
    lassign $solved placed binding
    set mapped [map_tiles $tiles $placed 0]
    set hints [map_tiles $hints $placed [llength $tiles]]
    set labels [map_labels $labels $placed]
    set commands [map_commands $commands $placed]

    # PINS
    lassign [fashrink::pins::place $mapped $labels $to $width] labels stubs moves
    set properties [dict get $mag properties]
    dict create \
        script [write $source $to $width $commands [dict get $mag text] $hints $labels $stubs $properties] \
        tiles [tile_script $source $to $width $mapped $hints $labels $stubs $properties $commands] \
        report [report $source $cell $to $moves $binding]
}

# what would fit where an overflowing chain runs through one device's W and its poly contact
proc fashrink::device_advice {chain over row} {
    set names [dict create scnmos {An nfet} scpmos {A pfet}]
    set devices {}
    set contact -1
    set index 0
    foreach edge $chain {
        lassign $edge from to weight rule where
        if {$rule eq "W"} {
            lappend devices [list $index $weight [lindex $where 0] [lrange $where 1 end]]
        } elseif {$rule eq "licon.14"} {
            set contact $index
        }
        incr index
    }
    if {[llength $devices] != 1 || $contact < 0} {
        return ""
    }
    lassign [lindex $devices 0] at width type place
    lassign [dict get $names $type] article name
    set fit [um [expr {$width - $over}]]
    set side [expr {$contact > $at ? "under" : "over"}]
    return "$article $name $side a poly contact fits the $row row up to $fit um, and the $name $place is\
        [um $width] um. Move the poly contact off the finger in x, or narrow the $name to $fit um or less."
}

# the wells and implants of a row cell on each side, which the compactor keeps the rules against
# and which are not written out
proc fashrink::neighbours {source width} {
    set height [dict get $source height]
    set over [dict get $source implant_overhang]
    set site [dict get $source site_width]
    set tiles {}
    foreach {x1 x2} [list [expr {-$site}] 0 $width [expr {$width + $site}]] {
        lappend tiles [list nwell $x1 [dict get $source nwell_y] $x2 [expr {$height + $over}]] \
            [list nsdm $x1 [expr {-$over}] $x2 [dict get $source nsdm_top]] \
            [list psdm $x1 [dict get $source psdm_bottom] $x2 [expr {$height + $over}]]
    }
    return $tiles
}

proc fashrink::map_tiles {tiles placed first} {
    set out {}
    set index $first
    foreach tile $tiles {
        lassign $tile type x1 y1 x2 y2
        set ny1 [fashrink::compact::mapped $placed tile $index 0]
        set ny2 [fashrink::compact::mapped $placed tile $index 1]
        if {$ny2 > $ny1} {
            lappend out [list $type $x1 $ny1 $x2 $ny2]
        }
        incr index
    }
    return $out
}

proc fashrink::map_labels {labels placed} {
    set out {}
    set index 0
    foreach label $labels {
        dict set label y1 [fashrink::compact::mapped $placed label $index 0]
        dict set label y2 [fashrink::compact::mapped $placed label $index 1]
        lappend out $label
        incr index
    }
    return $out
}

proc fashrink::map_commands {commands placed} {
    set out {}
    set index 0
    foreach command $commands {
        if {[dict get $command kind] ne "label"} {
            lassign [dict get $command box] x1 y1 x2 y2
            set ny1 [fashrink::compact::mapped $placed command $index 0]
            set ny2 [fashrink::compact::mapped $placed command $index 1]
            dict set command box [list $x1 $ny1 $x2 $ny2]
            dict set command height [expr {$y2 - $y1}]
        }
        lappend out $command
        incr index
    }
    return $out
}

# WRITE
# Section labels of the source are its comments in capitals.
proc fashrink::sections {text} {
    set sections {}
    set number 0
    set current ""
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*#\s*([A-Z][A-Z0-9 ,./()+_-]*)$} $line -> name]} {
            set current [string trim $name]
        }
        lappend sections $current
    }
    return $sections
}

proc fashrink::header {source target} {
    return "# Generated by fashrink $fashrink::version from [file tail $source] for template [dict get $target name]; retarget the source rather than edit this file."
}

proc fashrink::label_lines {label} {
    dict with label {
        list "box $x1 $y1 $x2 $y2" "label $text c $layer" "port make $port" "port use $use" \
            "port class $class"
    }
}

proc fashrink::stub_lines {stubs} {
    if {[llength $stubs] == 0} {
        return {}
    }
    set lines [list "" "# PIN STUBS"]
    foreach stub $stubs {
        lappend lines "box $stub" "paint locali"
    }
    return $lines
}

proc fashrink::property_lines {width target hints properties} {
    set lines [list "" "property FIXED_BBOX {0 0 $width [dict get $target height]}"]
    set groups {}
    foreach tile $hints {
        lassign $tile type x1 y1 x2 y2
        dict lappend groups MASKHINTS_[string toupper $type] $x1 $y1 $x2 $y2
    }
    foreach name [lsort [dict keys $groups]] {
        lappend lines "property $name {[dict get $groups $name]}"
    }
    dict for {name value} $properties {
        if {$name ne "FIXED_BBOX" && ![string match MASKHINTS_* $name]} {
            lappend lines "property $name [list $value]"
        }
    }
    return $lines
}

# each paint and label of the source in its order and section, with its mapped coordinates
proc fashrink::write {source target width commands text hints labels stubs properties} {
    set sections [sections $text]
    set lines [list [header $source $target]]
    set by_text {}
    foreach label $labels {
        dict set by_text [dict get $label text] $label
    }
    set current -
    foreach command $commands {
        set kind [dict get $command kind]
        set line [dict get $command line]
        set section [expr {$line > 0 ? [lindex $sections [expr {$line - 1}]] : ""}]
        if {$section ne $current} {
            lappend lines ""
            if {$section ne ""} {
                lappend lines "# $section"
            }
            set current $section
        }
        if {$kind eq "label"} {
            set name [dict get $command text]
            lappend lines {*}[label_lines [dict get $by_text $name]]
            dict unset by_text $name
            continue
        }
        lassign [dict get $command box] x1 y1 x2 y2
        if {$y2 < $y1 || ($y2 == $y1 && [dict get $command height] > 0)} {
            error "the $kind of [dict get $command layer] on line $line of the source maps to a box of no height ($x1 $y1 $x2 $y2)"
        }
        lappend lines "box $x1 $y1 $x2 $y2" "$kind [dict get $command layer]"
    }
    lappend lines {*}[stub_lines $stubs]
    if {[dict size $by_text] > 0} {
        error "labels [dict keys $by_text] were not drawn by the source's label command"
    }
    lappend lines {*}[property_lines $width $target $hints $properties]
    return [join $lines \n]\n
}

# the compacted tiles, one box and paint each, grouped by type
proc fashrink::tile_script {source target width tiles hints labels stubs properties commands} {
    set lines [list [header $source $target]]
    set order {}
    foreach tile $tiles {
        dict lappend order [lindex $tile 0] $tile
    }
    dict for {type group} $order {
        lappend lines "" "# [string toupper $type]"
        foreach tile [lsort -integer -index 1 [lsort -integer -index 2 $group]] {
            lassign $tile - x1 y1 x2 y2
            lappend lines "box $x1 $y1 $x2 $y2" "paint $type"
        }
    }
    lappend lines {*}[stub_lines $stubs]
    # labels in the source's order, in which each port make found one label under its box
    lappend lines "" "# PORTS"
    set by_text {}
    foreach label $labels {
        dict set by_text [dict get $label text] $label
    }
    foreach command $commands {
        if {[dict get $command kind] eq "label"} {
            lappend lines {*}[label_lines [dict get $by_text [dict get $command text]]]
        }
    }
    lappend lines {*}[property_lines $width $target $hints $properties]
    return [join $lines \n]\n
}

proc fashrink::report {source cell target moves binding} {
    set summary "fashrink report for $cell ([file tail $source] to the [dict get $target name] row)\n"
    append summary "folds: none\n"
    if {[llength $binding] > 0} {
        lassign [fashrink::compact::chain_text $binding] total text
        append summary "binding chain:\n$text\n"
    }
    if {[llength $moves] == 0} {
        append summary "pins moved: none\n"
    } else {
        append summary "pins moved:\n"
        foreach move $moves {
            append summary "  $move\n"
        }
    }
    return $summary
}

package provide fashrink $fashrink::version
