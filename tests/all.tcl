package require tcltest 2.5

set counts {Total 0 Passed 0 Skipped 0 Failed 0}

# The hook runs after every file and last for runAllTests, so it ends holding the totals.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::counts [array get numTests]
}

tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -file *.test -singleproc 1 {*}$argv
set trouble [tcltest::runAllTests]

dict with counts {}
set summary "$Passed passed, $Failed failed"
if {$Skipped > 0} {
    append summary ", $Skipped skipped"
}
puts $summary
exit [expr {$trouble || $Failed > 0 || $Passed + $Failed == 0}]
