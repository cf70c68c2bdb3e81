package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests common.tcl]

# make -n runs the gate, whose line is marked +, and prints the rest without running it
proc release {pending} {
    set status 0
    if {[catch {exec make -C $::root -n release PENDING=$pending 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set runs [regexp -all -inline -line {^signoff run \S+ --release$} $output]
    list $status $output $runs
}

proc pending {text} {
    set path [scratch]/pending
    write_file $path $text
    return $path
}

test release-one-row {one row refuses the release and is named} -body {
    lassign [release [pending "# BLOCKS\nplan:block:ripple_fr238  not built yet\n\n"]] status output runs
    list $status [regexp -line {^release refused: \S+ holds 1 open row:$} $output] \
        [regexp -line {^  plan:block:ripple_fr238$} $output] $runs
} -result {2 1 1 {}}

test release-empty {a list of comments and blank lines goes on to every sign-off run} -body {
    lassign [release [pending "# BLOCKS\n\n# FAULTS\n"]] status output runs
    list $status [regexp -line {holds no open row$} $output] $runs
} -result {0 1 {{signoff run signoff/fr272.toml --release} {signoff run signoff/fr238.toml --release} {signoff run signoff/fr272_1v80.toml --release} {signoff run signoff/fr238_1v80.toml --release} {signoff run signoff/kit_reference.toml --release}}}

test release-indented-row {an indented row still counts} -body {
    lassign [release [pending "   deck:hvtp.3  tool: no rule\n"]] status output runs
    list $status [regexp -line {^  deck:hvtp.3$} $output] $runs
} -result {2 1 {}}

test release-missing {a missing list refuses the release} -body {
    lassign [release [scratch]/pending] status output runs
    list $status [regexp {release refused: cannot read} $output] $runs
} -result {2 1 {}}

test release-project {the project's own list refuses and names the implant split} -body {
    lassign [release signoff/pending] status output runs
    list $status [regexp -line {^  spec:template:implant_split$} $output] $runs
} -result {2 1 {}}

cleanupTests
