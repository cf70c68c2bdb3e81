package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]
source [file join $root fashrink fashrink.tcl]

# a source made of settings and a case script, retargeted into a scratch folder
proc retarget {case args} {
    set folder [scratch]
    set source [case_source $folder/[file rootname [file tail $case]].tcl $case $args]
    with_env [list FR_SOURCE $source FR_TEMPLATE_NAME fr238 FR_DENSE $folder/out/dense.tcl \
        FR_CELL fr238__case] {
        lassign [run $::root/scripts/magic_batch $::root/magic/retarget.tcl $folder/retarget.log] status errors
    }
    set outputs {}
    foreach name {dense.tcl dense.report} {
        lappend outputs [expr {[file exists $folder/out/$name] ? [read_file $folder/out/$name] : ""}]
    }
    lassign $outputs script report
    set left [glob -nocomplain -tails -directory $folder/out *]
    file delete -force $folder
    list $status $errors $script $left $report
}

set cases $root/tests/cases
source $cases/inv_variants.tcl

# HAND-WORKED CELLS
# far_pair: the gate poly starts at 0.105 um (poly.2/2), the diffusion 0.13 um higher (poly.8),
# W = 0.42 um puts its top at 0.655 um. The contact goes to 0.655 + 0.19 (licon.14) = 0.845 um,
# however far it was in the source. The pad keeps the 0.08 um (licon.8a) around the contact that
# it had in the source, from 0.765 to 1.095 um, clear of poly.4 (0.655 + 0.075 = 0.73 um); its
# bottom moves back up to there because it bounds the pad only from below, and the gate poly,
# placed low, reaches up to it. The li1 is related to neither the poly nor the diffusion, so only
# its contact holds it: it keeps the 0.03 um below and 0.05 um above the contact that it had in
# the source (li.5 is met in x), from 0.815 to 1.065 um.
# The case is taken without its port, whose pad would need a pin stub (see compact-far-pair-port).
test compact-far-pair {a pair far beyond its rule in the source is still held at the rule} -body {
    lassign [retarget $cases/far_pair.tcl port 0] status errors script
    list $status [boxes $script scnmos] [boxes $script polycont] [boxes $script poly] \
        [lsearch -all -inline [boxes $script locali] {59 *}]
} -result {0 {{77 47 107 131}} {{75 169 109 203}} {{77 21 107 153} {59 153 127 219}} {{59 163 125 213}}}

# A pad only 0.03 um over its contact in y meets licon.8a in x, but licon.8 (0.05 um on every
# side) still holds in y, so the pad ends at 1.015 + 0.05 = 1.065 um.
test compact-enclosure-all {an enclosure needed on every side is enforced in y} -body {
    lassign [retarget $cases/far_pair.tcl over 6 port 0] status errors script
    list $status [boxes $script poly]
} -result {0 {{77 21 107 153} {59 153 127 213}}}

# The port lies over the poly contact, which the input check takes as li1, so the run gets past
# it and stops only at the pin step.
test compact-far-pair-port-check {far_pair's port on its poly contact passes the input check} -body {
    lassign [retarget $cases/far_pair.tcl] status errors
    list $status [string match {*port A has no pin grid point in its li1 net*} $errors]
} -result {1 1}

# With its port, the pad is 0.25 um tall and covers no pin column, so the port needs a li1 stub
# that joins it with a jog, which the pin step does not draw yet. The old compactor stretched the
# li1 down to the poly pad and so left room for a straight stub.
listed_miss compact-far-pair-port {far_pair with its signal port retargets} -body {
    lassign [retarget $cases/far_pair.tcl] status errors script
    list $status $errors
} -result {0 {}}

# pfet_high: the gate poly ends 0.105 um under the VPWR edge (2.275 um), the diffusion 0.13 um
# lower (2.145 um), and W = 0.5 um puts its bottom at 1.645 um, with the poly 0.13 um under it
# (1.515 um). The lone li1 bar is related to neither, so only li1 rules hold it: its top stops
# 0.17 um (li.3) under the VPWR li1 rail at 2.125 um, and, placed high, it keeps the least area of
# li.6 (0.0561 um2 over its 0.17 um width, 0.33 um), so its bottom is at 1.795 um.
test compact-pfet-high {the p side is placed high} -body {
    lassign [retarget $cases/pfet_high.tcl] status errors script
    list $status [boxes $script scpmos] [boxes $script poly] [lsearch -inline [boxes $script locali] {29 3*}]
} -result {0 {{77 329 107 429}} {{77 303 107 455}} {29 359 63 425}}

# The label B is drawn at 0.23 1.75 um, and the report tells its move from there, not from where
# compaction left it.
test compact-pin-source {the report gives a pin's move from its place in the source} -body {
    lassign [retarget $cases/pfet_high.tcl] status errors script left report
    list $status [regexp -line {^  B: 0.230 1.750 um to \S+ \S+ um} $report]
} -result {0 1}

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
    list $status [lsort -unique [boxes $script scnmos]]
} -result {0 {{77 47 107 170}}}

test finger-nfet-over {an nfet 5 nm over the widest dense finger is refused} -body {
    lassign [retarget $cases/finger.tcl type scnmos finger 124] status errors script left
    list $status [string match {*W = 0.620 um, over the widest fr238 finger 0.615 um*} $errors] $left
} -result {1 1 {}}

test finger-pfet-widest {a pfet of the widest dense finger retargets} -body {
    lassign [retarget $cases/finger.tcl type scpmos finger 155] status errors script
    list $status [lsort -unique [boxes $script scpmos]]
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

# The refusal names the limit of an nfet under a poly contact and what would fit.
test contact-nfet-advice {an nfet of 0.55 um under its poly contact is refused with its limit} -body {
    lassign [retarget $cases/nfet_under_contact.tcl] status errors script left
    list $status [regexp {does not fit the fr238 row, 0.015 um over} $errors] \
        [string match "*\nAn nfet under a poly contact fits the fr238 row up to 0.535 um, and the nfet at\
        x 0.385 is 0.550 um. Move the poly contact off the finger in x, or narrow the nfet to 0.535 um\
        or less.*" $errors] $left
} -result {1 1 1 {}}

# chains as the solver returns them: from, to, weight, rule, where
set device_chain {
    {=0 k:21 21 poly.2/2 {poly above the VGND edge at x 0.385}}
    {k:47 k:157 110 W {scnmos at x 0.385}}
    {k:157 k:195 38 licon.14 {diff below polycon at x 0.315 and 0.375}}
    {k:229 =248 22 licon.9 {polycon below psdm at x 0.335 and 0.375}}
}
test device-advice-over {a device above its poly contact is named as over it} -body {
    fashrink::device_advice [list {k:200 k:234 34 licon.14 {polycon below diff}} \
        {k:234 k:400 166 W {scpmos at x 0.5}}] 10 fr238
} -result {A pfet over a poly contact fits the fr238 row up to 0.780 um, and the pfet at x 0.5 is 0.830 um. Move the poly contact off the finger in x, or narrow the pfet to 0.780 um or less.}

test device-advice-none {advice only with exactly one device and a poly contact on the chain} -body {
    list [fashrink::device_advice [lreplace $device_chain 2 2] 3 fr238] \
        [fashrink::device_advice [linsert $device_chain 0 {k:0 k:9 9 W {scpmos at x 1}}] 3 fr238] \
        [fashrink::device_advice $device_chain 3 fr238]
} -result {{} {} {An nfet under a poly contact fits the fr238 row up to 0.535 um, and the nfet at x 0.385 is 0.550 um. Move the poly contact off the finger in x, or narrow the nfet to 0.535 um or less.}}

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

# RELATED LAYERS
# li1 and diffusion share no rule, and a contact relates to each of its layers on its own.
test relation-strap-diffusion {a li1 strap and a diffusion are unrelated} -body {
    list [fashrink::compact::relation locali pdiff] [fashrink::compact::relation pdiff locali]
} -result {-1 -1}

test relation-contact {a diffusion contact relates to li1 by li.3 and to diffusion by diff/tap.3} -body {
    list [fashrink::compact::relation pdiffc locali] [fashrink::compact::relation pdiffc pdiff] \
        [fashrink::compact::relation locali pdiffc]
} -result {34 54 34}

test relation-largest {the largest rule between two types is taken, in either order} -body {
    list [fashrink::compact::relation polycont pdiff] [fashrink::compact::relation pdiff polycont]
} -result {47 47}

# FINISHING
# A li1 tail under the pad's left end makes the pad's bottom the top of a tile there, and the
# pad still keeps the place it has without the tail.
test compact-tail {a shape's bottom that is also a tile's top moves back like any other} -body {
    lassign [retarget $cases/far_pair_tail.tcl] status errors script
    list $status [lsearch -all -inline [boxes $script locali] {59 1*}]
} -result {0 {{59 163 125 213} {59 153 93 163}}}

# With a 0.51 um nfet the poly pad of inv_1 ends one unit under the pin row at 0.85 um, so the pin
# takes a stub whose square meets the poly contact corner to corner.
test compact-stub-corner {a stub that meets its own net corner to corner is taken} -body {
    lassign [retarget $cases/inv_variant.tcl change $nfet_051] status errors script left report
    list $status [regexp -line {^  A: .* with a li1 stub$} $report]
} -result {0 1}

test compact-well-label {a VPB label drawn inside the nwell stays inside the nwell of the row} -body {
    lassign [retarget $cases/inv_variant.tcl change $vpb_low] status errors script
    lassign [label_at $script VPB] x y
    list $status [expr {$y > 238 && $y < 476}]
} -result {0 1}

test compact-label-box {a label drawn as a line keeps its bottom under its top} -body {
    lassign [retarget $cases/label_span.tcl] status errors script
    regexp -line {^box 46 (\d+) 46 (\d+)\nlabel KAPWR } $script -> y1 y2
    list $status [expr {$y1 < $y2}]
} -result {0 1}

# BINDING CHAIN
# A fixed device width is tight both ways, so a walk back along tight constraints could turn
# between its two edges for ever.
test chain-fixed-width {the walk back from a node never takes an edge twice} -body {
    set edges {{b a -84 W {scpmos}} {=0 a 10 rule {x}} {a b 84 W {scpmos}}}
    fashrink::compact::tight b $edges {=0 0 a 10 b 94} 1
} -result {{=0 a 10 rule {x}} {a b 84 W {scpmos}}}

test chain-report-no-repeat {the report of a cell with a 0.42 um pfet repeats no line of its chain} -body {
    lassign [retarget $cases/finger.tcl type scpmos finger 84] status errors script left report
    regexp {binding chain:\n(.*?)\npins moved} $report -> chain
    set lines [split $chain \n]
    list $status [expr {[llength $lines] > 2}] [expr {[llength $lines] == [llength [lsort -unique $lines]]}] \
        [regexp {W\s+0.420 um} $chain]
} -result {0 1 1 1}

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

# WRITE
proc paint_at {y1 y2 height} {
    list [dict create kind paint layer locali box [list 0 $y1 34 $y2] line 2 height $height]
}

test write-no-height {a paint of the source that maps to no height is refused} -body {
    catch {fashrink::write case.tcl $dense 184 [paint_at 60 60 20] "# LI\nbox 0 40 34 60\npaint locali\n" \
        {} {} {} {}} message
    set message
} -match glob -result {*line 2 of the source maps to a box of no height (0 60 34 60)*}

test write-height {a paint that keeps some height is written under its section} -body {
    lrange [split [fashrink::write case.tcl $dense 184 [paint_at 59 60 20] "# LI\nbox 0 40 34 60\npaint locali\n" \
        {} {} {} {}] \n] 1 4
} -result {{} {# LI} {box 0 59 34 60} {paint locali}}

cleanupTests
