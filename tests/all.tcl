package require tcltest 2.5

set counts {Total 0 Passed 0 Skipped 0 Failed 0}
set listed_misses {}
set listed_passes {}

# The hook runs after every file and last for runAllTests, so it ends holding the totals.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::counts [array get numTests]
}

tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -file *.test -singleproc 1 {*}$argv
set trouble [tcltest::runAllTests]

dict with counts {}

# every listed miss that ran needs its row in signoff/pending, and a full run needs every
# row's test
set root [file dirname [file dirname [file normalize [info script]]]]
set file [open [file join $root signoff pending]]
set rows [regexp -all -inline -line {^miss:(\S+)} [read $file]]
close $file
set rows [lmap {- name} $rows {set name}]
foreach name $listed_misses {
    puts "listed miss: $name"
    if {$name ni $rows} {
        puts "listed miss $name has no row miss:$name in signoff/pending"
        incr Failed
    }
}
foreach name $listed_passes {
    puts "listed miss $name passes: take it off the list and its row out of signoff/pending"
    incr Failed
}
if {[llength $argv] == 0} {
    foreach name $rows {
        if {$name ni [concat $listed_misses $listed_passes]} {
            puts "signoff/pending lists miss:$name, which no test file lists"
            incr Failed
        }
    }
}

set summary "$Passed passed, $Failed failed"
if {$Skipped > 0} {
    append summary ", $Skipped skipped"
}
if {[llength $listed_misses] > 0} {
    append summary ", [llength $listed_misses] listed misses"
}
puts $summary
exit [expr {$trouble || $Failed > 0 || $Passed + $Failed == 0}]
