package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]
source [file join $root fashrink fashrink.tcl]

# a source made of settings and a case script, retargeted into a scratch folder
proc retarget {case args} {
    set folder [scratch]
    set source $folder/[file rootname [file tail $case]].tcl
    set file [open $source w]
    foreach {name value} $args {
        puts $file [list set $name $value]
    }
    puts $file [list source $case]
    close $file
    set saved [array get ::env FR_*]
    array set ::env [list FR_SOURCE $source FR_TEMPLATE_NAME fr238 FR_DENSE $folder/out/dense.tcl \
        FR_CELL fr238__case]
    try {
        lassign [run $::root/scripts/magic_batch $::root/magic/retarget.tcl $folder/retarget.log] status errors
    } finally {
        array unset ::env FR_*
        array set ::env $saved
    }
    set script ""
    if {[file exists $folder/out/dense.tcl]} {
        set file [open $folder/out/dense.tcl]
        set script [read $file]
        close $file
    }
    set left [glob -nocomplain -tails -directory $folder/out *]
    file delete -force $folder
    list $status $errors $script $left
}

# the boxes painted with one type, in the order written
proc boxes {script type} {
    set found {}
    foreach {- x1 y1 x2 y2 painted} [regexp -all -inline -line {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)\npaint (\S+)$} $script] {
        if {$painted eq $type} {
            lappend found [list $x1 $y1 $x2 $y2]
        }
    }
    return $found
}

proc label_at {script name} {
    regexp -line "^box (-?\\d+) (-?\\d+) \\S+ \\S+\\nlabel $name " $script -> x y
    list $x $y
}

set cases $root/tests/cases

# HAND-WORKED CELLS
# far_pair: the gate poly starts at 0.105 um (poly.2/2), the diffusion 0.13 um higher (poly.8),
# W = 0.42 um puts its top at 0.655 um. The contact goes to 0.655 + 0.19 (licon.14) = 0.845 um,
# however far it was in the source. The pad's bottom is held by poly.4 at 0.655 + 0.075 = 0.73 um,
# and the li1 may not pass it. The li1 keeps its 0.03 um over the contact (li.5 is met in x), so
# it ends at 1.015 + 0.03 = 1.045 um, and the pad keeps 0.08 um (licon.8a) and ends at 1.095 um.
test compact-far-pair {a pair far beyond its rule in the source is still held at the rule} -body {
    lassign [retarget $cases/far_pair.tcl] status errors script
    list $status [boxes $script scnmos] [boxes $script polycont] \
        [lsort -integer -unique [lmap box [boxes $script poly] {lindex $box 1}]] \
        [lsort -integer -unique [lmap box [boxes $script poly] {lindex $box 3}]] \
        [lindex [boxes $script locali] 2]
} -result {0 {{77 47 107 131}} {{75 169 109 203}} {21 131 146 169 203} {47 146 169 203 219} {59 146 125 169}}

# A pad only 0.03 um over its contact in y meets licon.8a in x, but licon.8 (0.05 um on every
# side) still holds in y, so the pad ends at 1.015 + 0.05 = 1.065 um.
test compact-enclosure-all {an enclosure needed on every side is enforced in y} -body {
    lassign [retarget $cases/far_pair.tcl over 6] status errors script
    list $status [lsort -integer -unique [lmap box [boxes $script poly] {lindex $box 3}]]
} -result {0 {47 146 169 203 213}}

# pfet_high: the gate poly ends 0.105 um under the VPWR edge (2.275 um), the diffusion 0.13 um
# lower (2.145 um), and W = 0.5 um puts its bottom at 1.645 um, with the poly 0.13 um under it
# (1.515 um). The lone li1 bar keeps the order of the source, so its bottom may not pass the
# poly's bottom (1.515 um), and its top stops 0.17 um (li.3) under the VPWR li1 rail at 2.295 um.
test compact-pfet-high {the p side is placed high} -body {
    lassign [retarget $cases/pfet_high.tcl] status errors script
    list $status [boxes $script scpmos] [boxes $script poly] [lsearch -inline [boxes $script locali] {29 *}]
} -result {0 {{77 329 107 429}} {{77 303 107 329} {77 429 107 455}} {29 303 63 425}}

test compact-implants {band implants move to the template's lines and hvtp is dropped} -body {
    lassign [retarget $cases/pfet_high.tcl] status errors script
    list [regexp -all -inline -line {^property MASKHINTS_\S+ .*$} $script] [boxes $script nwell]
} -result {{{property MASKHINTS_NSDM {0 -38 184 204}} {property MASKHINTS_PSDM {0 248 184 514}}} {{-38 238 222 514}}}

# OVERFLOW
# The first tall tap stacked two n-tap contacts, which need 0.6 um of n-tap with their enclosures,
# and its nsdm must also keep 0.38 um (nsd.2) from the nsdm of the row cell beside it.
test compact-overflow {a cell that does not fit stops, prints the chain and writes nothing} -body {
    lassign [retarget $cases/tap_two_contacts.tcl] status errors script left
    list $status [regexp {does not fit the fr238 row, (\S+) um over} $errors -> over] \
        [regexp {licon.2 } $errors] [regexp {nsd.5b } $errors] $left
} -result {1 1 1 1 {}}

# FINGER LIMITS
# The widest dense nfet runs from 0.235 to 0.85 um (0.615 um), the widest pfet from 1.37 to
# 2.145 um (0.775 um).
test finger-nfet-widest {an nfet of the widest dense finger retargets} -body {
    lassign [retarget $cases/finger.tcl type scnmos finger 123] status errors script
    list $status [boxes $script scnmos]
} -result {0 {{77 47 107 170}}}

test finger-nfet-over {an nfet 5 nm over the widest dense finger is refused} -body {
    lassign [retarget $cases/finger.tcl type scnmos finger 124] status errors script left
    list $status [string match {*W = 0.620 um, over the widest fr238 finger 0.615 um*} $errors] $left
} -result {1 1 {}}

test finger-pfet-widest {a pfet of the widest dense finger retargets} -body {
    lassign [retarget $cases/finger.tcl type scpmos finger 155] status errors script
    list $status [boxes $script scpmos]
} -result {0 {{77 274 107 429}}}

test finger-pfet-over {a pfet 5 nm over the widest dense finger is refused} -body {
    lassign [retarget $cases/finger.tcl type scpmos finger 156] status errors script left
    list $status [string match {*W = 0.780 um, over the widest fr238 finger 0.775 um*} $errors] $left
} -result {1 1 {}}

# An nfet under its poly contact: 0.235 um to the diffusion, W, 0.19 um (licon.14) and the
# 0.17 um contact must end 0.11 um (licon.9) under the psdm at 1.24 um, so W is at most 0.535 um.
test contact-nfet-widest {an nfet of 0.535 um under its poly contact retargets} -body {
    lassign [retarget $cases/contact_nfet.tcl finger 107] status errors script
    list $status [boxes $script scnmos] [boxes $script polycont]
} -result {0 {{77 47 107 154}} {{75 192 109 226}}}

test contact-nfet-over {an nfet of 0.54 um under its poly contact does not fit} -body {
    lassign [retarget $cases/contact_nfet.tcl finger 108] status errors script left
    list $status [regexp {does not fit the fr238 row, 0.005 um over} $errors] \
        [regexp {licon.9 } $errors] [regexp {licon.14 } $errors] $left
} -result {1 1 1 1 {}}

# FOLD WINDOWS
test fold-window-nfet {an nfet inside the window with no fold is refused and says so} -body {
    lassign [retarget $cases/finger.tcl type scnmos finger 140] status errors
    list $status [string match {*W = 0.700 um*no fold into fingers of 0.420 to 0.615 um exists*} $errors]
} -result {1 1}

test fold-window-pfet {a pfet inside the window with no fold is refused and says so} -body {
    lassign [retarget $cases/finger.tcl type scpmos finger 160] status errors
    list $status [string match {*W = 0.800 um*no fold into fingers of 0.420 to 0.775 um exists*} $errors]
} -result {1 1}

test fold-needed-pfet {a pfet that folds into two fingers is refused until folding is built} -body {
    lassign [retarget $cases/finger.tcl type scpmos finger 168] status errors
    list $status [string match {*W = 0.840 um*needs a fold into 2 fingers, and folding is not built yet*} $errors]
} -result {1 1}

# FOLD ORDER
# Of two pfets over the limit, the wider is named, whichever is drawn first.
set template ""
source $root/templates/fr238.tcl
set dense $template

test fold-order-wider-first {the wider of two pfets is named when it comes first} -body {
    catch {fashrink::check_fingers {{scpmos 77 297 107 469} {scpmos 169 297 199 465}} $dense} message
    set message
} -match glob -result {*scpmos at 0.385 1.485 um has W = 0.860 um*}

test fold-order-wider-second {the wider of two pfets is named when it comes second} -body {
    catch {fashrink::check_fingers {{scpmos 77 297 107 465} {scpmos 169 297 199 469}} $dense} message
    set message
} -match glob -result {*scpmos at 0.845 1.485 um has W = 0.860 um*}

test fold-limits {the widest dense fingers follow from the template and the rule table} -body {
    fashrink::finger_limits $dense
} -result {scnmos 123 scpmos 155}

cleanupTests
